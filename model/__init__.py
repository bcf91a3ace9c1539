"""Behavioural model of the Iglarn loop"""
