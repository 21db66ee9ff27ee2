"""Benches and measurements of the fabric clock generator."""
