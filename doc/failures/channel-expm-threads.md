# Chain matrix through scipy expm

The first exact line model took the chain matrix as `scipy.linalg.expm` of the stacked 6 x 6 generators. On the shared eight-core machine, `python3 -m pytest tests/test_channel.py` then needed 14.7 s of wall time and 46.7 s of user time, and one call for 801 frequencies took 5.6 s. With `OPENBLAS_NUM_THREADS=1` the same call took 0.04 s.

OpenBLAS starts its thread pool for every small product inside expm, and on a loaded machine the threads cost far more than the arithmetic.

We replaced expm by the modal form (eigenvectors of ZY from numpy, then cosh and sinh of the modal propagation). It agrees with expm to 1e-13 from DC to 100 GHz and the test file now runs in about 2 s.

Other code in the package that calls expm on many small matrices would meet the same cost.
