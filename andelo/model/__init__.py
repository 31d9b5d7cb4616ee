"""The channel as a model: stage transfer functions from measured gm, C and unit counts."""
