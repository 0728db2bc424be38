"""Measurements, deck writing and trim search of the 915 MHz cascode class-E PA."""
