# ==============================================================================
# bound.py
# Starts a program the kernel ends with its parent
# ==============================================================================

import ctypes
import os
import signal
import sys

PR_SET_PDEATHSIG = 1


def main(arguments):
    if len(arguments) < 2 or not arguments[0].isdigit():
        print("usage: bound.py PARENT_PID PROGRAM [ARGUMENT ...]", file=sys.stderr)
        return 2
    parent, program = int(arguments[0]), arguments[1:]

    # Death signal of the parent, kept across exec
    libc = ctypes.CDLL("libc.so.6", use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        print(f"bound.py: prctl failed: {os.strerror(ctypes.get_errno())}", file=sys.stderr)
        return 127

    # A parent that died before the request took effect left this process
    # to another, and no signal will come
    if os.getppid() != parent:
        return 1
    os.execvp(program[0], program)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
