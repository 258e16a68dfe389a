"""Measurements on ngspice waveforms for the essence-counter benches."""
