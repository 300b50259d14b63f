#!/bin/sh
# Characterization benchmark: 3 stand-in cells x 9 corners, 7x7 tables, in parallel.
# Prints per-job times with ngspice's simulation share, then the interpolation checks.
set -e
cd "$(dirname "$0")/../.."
exec cargo bench --bench measure -- charz_corners
