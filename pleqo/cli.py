import argparse
import os
import sys

from . import spice, tech

# the project's own failures and the file system's, each ended in one line
ERRORS = (spice.SpiceError, tech.KitError, OSError)


class Parser(argparse.ArgumentParser):
    """argparse with one line for a usage error instead of the usage text."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def reason(error):
    """The cause of error on one line."""
    if isinstance(error, OSError) and error.strerror:
        text = f"{error.filename}: {error.strerror}" if error.filename else error.strerror
    else:
        text = str(error) or type(error).__name__
    return " ".join(text.split())


def run(main, prog):
    """main's exit status, with a Ctrl-C ended in one line and status 130 instead of a traceback."""
    try:
        return main()
    except KeyboardInterrupt:
        sys.stderr.write(f"{prog}: interrupted\n")
        return 130


def stop(parser, error, status=1):
    parser.exit(status, f"{parser.prog}: {reason(error)}\n")


def _nearest(path):
    """The nearest of path and its parents that exists."""
    path = os.path.abspath(path)
    while not os.path.lexists(path):
        path = os.path.dirname(path)
    return path


def check_folder(parser, option, path):
    """Stops the command unless path is a folder or can be made one."""
    if path is None:
        return
    if not path.strip():
        parser.exit(2, f"{parser.prog}: {option} must name a folder\n")
    found = _nearest(path)
    if not os.path.isdir(found):
        parser.exit(2, f"{parser.prog}: {option} {path}: {found} is not a folder\n")


def check_file(parser, option, path):
    """Stops the command unless path is a file or can be written as one."""
    if path is None:
        return
    if not path.strip():
        parser.exit(2, f"{parser.prog}: {option} must name a file\n")
    if os.path.isdir(path):
        parser.exit(2, f"{parser.prog}: {option} {path} is a folder\n")
    check_folder(parser, option, os.path.dirname(os.path.abspath(path)))


def check_simulator(parser):
    """Stops the command unless the kit's ngspice setup and ngspice are found."""
    try:
        spice.ready()
    except ERRORS as error:
        stop(parser, error)
