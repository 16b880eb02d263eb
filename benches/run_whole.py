#!/usr/bin/env python3
"""Run the lock bench with its whole transistor settling run at one corner, outside signoff."""
import argparse
import subprocess
import sys

import deckrun


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--whole-ns", default="300")
    args = parser.parse_args()

    folder = deckrun.ROOT / "build/whole" / args.corner
    env = deckrun.signoff_environment(args.corner, folder)
    command = [sys.executable, str(deckrun.ROOT / "benches/lock.py"), "--whole", "--whole-ns", args.whole_ns]
    result = subprocess.run(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "lock.log").write_text(result.stdout)
    sys.stdout.write(result.stdout)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
