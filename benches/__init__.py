# ------------------------------------------------------------------------------
# __init__.py    converter benches run by signoff
# ------------------------------------------------------------------------------

import os

# One BLAS thread in every bench command. With a thread for every core,
# importing numpy and scipy took about a second more CPU a command.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
