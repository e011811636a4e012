"""iba-txclock design scripts and loop measurements."""
