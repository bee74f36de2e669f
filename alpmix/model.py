"""Alpmix four-path mixer-first model"""

# Noise factor

# Gain and input impedance

# LO leakage and code search
