"""Benches and measurements of the pestle-sar converter."""
