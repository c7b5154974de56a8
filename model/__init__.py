"""Behavioural models of the loop."""
