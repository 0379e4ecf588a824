# ==============================================================================
# bias.py   Bias reference read-back used by every bench
# ==============================================================================

# The reference current is read as the voltage across the beta multiplier's
# resistor over its nominal value, so res corners move the reading by about
# 15%. The gate at half the design value is far wider than that.
RREF_NET = "xdut.xbias.rtop"
RREF_OHM = 11.4e3
IREF_DESIGN_A = 10e-6
