# ----------------------------------------------------------------------------
# fft_echo.py : stands in for fft.py and prints its input file
# ----------------------------------------------------------------------------

import sys

with open(sys.argv[1]) as handle:
    sys.stdout.write(handle.read())
