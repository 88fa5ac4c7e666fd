import os

# OpenBLAS would spin a thread on every core for the small fits and bill them as the benches' CPU time.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
