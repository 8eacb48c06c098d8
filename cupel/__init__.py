"""Measurements and helpers for the Cupel phase shifter."""
