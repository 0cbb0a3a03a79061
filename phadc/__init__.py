"""ph_adc measurement, decode and model code."""
