import sys

from ubrix.errors import UbrixError


def guarded(prog, main, argv=None):
    """Run `main(argv)`; a project error or an unreadable file ends in one line on stderr and exit status 2."""
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        return main(argv) or 0
    except UbrixError as error:
        message = str(error)
    except OSError as error:
        message = f"{error.filename or ''}: {error.strerror or error}".lstrip(": ")
    print(f"{prog}: error: {message}", file=sys.stderr)
    return 2
