"""Characterisation in ngspice from the extracted netlists."""
