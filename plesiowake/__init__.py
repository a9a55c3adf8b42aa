"""Measurements and behavioural model of the PlesioWake wake-up receiver."""
