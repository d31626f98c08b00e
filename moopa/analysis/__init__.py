"""Arithmetic on simulated results."""
