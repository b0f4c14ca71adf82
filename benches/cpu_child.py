#!/usr/bin/env python3
# =============================================================================
# cpu_child.py   runs a command and prints its CPU time
# =============================================================================
import resource
import subprocess
import sys

if len(sys.argv) < 2:
    sys.exit("usage: cpu_child.py COMMAND [ARGUMENT ...]")
result = subprocess.run(sys.argv[1:])
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
sys.exit(result.returncode)
