"""Measurement code for the tobresonread CCII- NEMS read-out benches."""
