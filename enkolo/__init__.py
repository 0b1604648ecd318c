"""Measurement and modelling code of the enkolo column amplifier."""
