"""Benches, one module per block or capability; each declares BENCHES (see axtrode.bench)."""
