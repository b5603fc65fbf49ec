"""Measurement and fitting code of the tupintegrator channel."""
