"""Regora: sizes, draws and signs off differential ring VCOs on IHP SG13G2 at 1.2 V."""
__version__ = "0.1.0"
