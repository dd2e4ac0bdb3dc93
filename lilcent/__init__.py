"""Sizing and layout of an SRAM sense amplifier on IHP SG13G2."""
