"""The routed block (issue 7): an ORFS platform for our library, a block using every
row cell, the ORFS run, sign-off (kit DRC/LVS, OpenSTA) and reports/block.md.
`python -m lessonfab.flow` (what `make block` runs)."""
