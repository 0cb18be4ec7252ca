"""Measurements on Privane bench results."""
