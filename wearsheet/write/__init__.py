"""Model writers"""
