"""Measurement and bench code of the noise-shaping SAR ADC."""
