"""olswapdac: a DEM current-divider DAC core and its class-AB I-to-V amplifier on IHP SG13G2."""
__version__ = "0.1.0"
