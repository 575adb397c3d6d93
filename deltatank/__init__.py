"""delta-tank: K-band class-C LC VCO test tile on IHP SG13G2 (netlists, benches, sign-off glue)."""
