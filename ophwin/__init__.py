"""Measurement code for the ophwin channel benches."""
