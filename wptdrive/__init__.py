"""Measurement and trim helpers for the libwptdrive power amplifier."""
