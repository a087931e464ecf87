"""Waveform measurements for the Bagwin benches."""
