"""Analysis of dibber-sar simulation records."""

LSB_V = 2.0 / 1024
CODES = 1024
MID_CODE = (CODES - 1) / 2
