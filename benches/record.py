import sys


def write(path, lines):
    """Writes a Markdown record and echoes it."""
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(make, *errors):
    """Runs a record's maker; any of the given errors exits non-zero with its message."""
    try:
        make()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
