"""Behavioural model of the channel, fitted to its block simulations."""
import os

# one thread for numpy's linear algebra, as for ngspice
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
