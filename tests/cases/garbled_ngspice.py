#!/usr/bin/env python3
# ------------------------------------------------------------------------
# garbled_ngspice.py  Stand-in ngspice whose measurements are garbled
# ------------------------------------------------------------------------

import sys

for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "meas":
        print(f"{words[2]}                  =  1.2e-9.3", flush=True)
    elif words[0] == "quit":
        break
