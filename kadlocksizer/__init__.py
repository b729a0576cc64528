"""Sizing tool for injection-locked ring frequency triplers."""
