"""Strix design and measurement helpers."""
