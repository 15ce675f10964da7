"""Sizing of the box TIA from the paper's equations and ngspice device figures."""
