"""HIMPL: analog and RF layout on IHP SG13G2, drawn from its own device code."""
