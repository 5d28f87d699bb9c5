"""Catapulse design and measurement code."""
