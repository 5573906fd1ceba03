"""Own checks of the written models"""
