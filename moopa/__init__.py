"""Matched Offset-Optimised Primitives for Amplifiers."""
