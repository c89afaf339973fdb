"""Hoysar measurements: spectrum and code error."""
