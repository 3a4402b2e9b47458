"""Sigla write data slice: benches, measurements and the lane."""
