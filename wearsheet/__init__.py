"""Aged timing models for the ASAP7 sequential cells"""
