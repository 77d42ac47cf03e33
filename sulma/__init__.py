"""Measurement and model code for the SULMA multiplying DLL."""
