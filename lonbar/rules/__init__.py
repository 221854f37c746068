"""Own layout checks beside signoff's DRC: LU.b distance to a substrate tie and the wide-metal spacings."""
