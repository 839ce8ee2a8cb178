"""dalnac: device-array compiler for IHP SG13G2 and the UWB LNA built with it."""
__version__ = "0.1.0"
