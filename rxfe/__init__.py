"""Measurement, trim and model code of the rxfe receiver front end."""
