"""Table axes: a 5 x 5 subset of the kit's own 7 x 7 indices, so every table point
can be read beside the kit's value (input slew in ns, output load in pF)."""
SLEWS_NS = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)
