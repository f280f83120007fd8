"""Measurements and model for the finsco oscillator."""
