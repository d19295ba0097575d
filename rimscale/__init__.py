"""Measurement code and behavioural model of the rimscale first stage."""
