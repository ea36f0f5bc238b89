"""Shared steps of the post scripts: find the run folder and load its raw files."""

import os
import sys

from harko.rawfile import RawFileError, read_raw


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise RawFileError("SIGNOFF_DIR does not name the run folder")
    return folder


def load(name, plot=-1):
    return read_raw(os.path.join(run_dir(), name), plot)


def main(body):
    """Run a post script's body and turn any error into a non-zero exit with its reason."""
    try:
        body()
    except Exception as error:  # every failure must fail the run, never pass silently
        print(f"post: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
