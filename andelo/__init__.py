"""Andelo cardiac sense channel: measurements on simulator output, and the behavioural model."""
