"""Planted faults, one module per capability; each declares FAULTS (see axtrode.faults)."""
