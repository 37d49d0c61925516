"""gdstk drawing primitives; every dimension comes from rules.py and template.py."""
