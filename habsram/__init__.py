"""Measurement code for habsram16: strike pulses, ngspice runs, searches and aging."""
