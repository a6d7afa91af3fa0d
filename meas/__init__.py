"""Figures of the tobquad benches from ngspice wrdata files."""
