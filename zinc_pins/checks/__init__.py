"""Checks of written libraries, sharing no code with the figures they judge."""
