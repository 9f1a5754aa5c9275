import os

# one BLAS thread, because openblas otherwise starts one a core and on a busy machine they spun for about six
# times the CPU of the channel fit on one thread
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
