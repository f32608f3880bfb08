"""Erdal, SiGe ECL/CML row cells for IHP SG13G2."""
