#!/usr/bin/env python3
# Stand-in simulator that fails at its first analysis

import sys

mode = sys.argv[1]

# Echo the markers, so that the circuit seems to load
for line in sys.stdin:
    command = line.strip()
    if command.startswith("echo ") and ">" not in command:
        print(command[len("echo "):].strip('"'), flush=True)

    # Fail at the first solve
    if command.startswith("dc ") or command == "resume":
        if mode == "dies":
            sys.exit(3)
        if mode == "floods":
            for number in range(100000):
                print(f"Note: line {number}", flush=True)
            sys.exit(0)
