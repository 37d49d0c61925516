# A generator that raises before writing anything.
raise RuntimeError("student bug: forgot to size the PMOS")
