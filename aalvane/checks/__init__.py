"""Checks of the built variants against their sign-off runs."""
