"""Measurement and table code for the vecmod benches."""
