"""Ladder and Interconnect RC Correlator."""
