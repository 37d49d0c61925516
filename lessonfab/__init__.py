"""lesson-fabric: a graded cell library on our own 3.36 um row for IHP SG13G2."""
