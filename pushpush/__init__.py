"""localosc-pushpush: the Python side of the 20 GHz push-push quadrature LO on IHP SG13G2."""
