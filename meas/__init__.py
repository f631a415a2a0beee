"""Measurement code for the whisper-ku benches."""
