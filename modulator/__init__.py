"""Benches and measurements of the second-order delta-sigma modulator."""
