# ---------------------------------------------------------------------------
# hedgedrail/command.py  --  shared entry of the project's commands
# ---------------------------------------------------------------------------
import sys

from hedgedrail.characterise.errors import CharacteriseError


def command_main(program, module, parse, body, argv, errors=(CharacteriseError,)):
    """Parse argv, run body(arguments, command line); 0, or 1 with the error on stderr."""
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parse(argv)
    command = " ".join([f"python -m {module}", *argv])
    try:
        body(arguments, command)
    except errors as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
