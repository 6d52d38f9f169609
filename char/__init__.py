"""Characterization of frost-trip cells with ngspice and the kit's hv models."""
