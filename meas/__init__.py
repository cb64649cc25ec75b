"""Waveform measurements shared by the PLL benches."""
