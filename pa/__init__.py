"""Measurements, trim search and model fit of the 915 MHz cascode class-E PA."""
