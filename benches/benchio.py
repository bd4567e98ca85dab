"""Shared by the project's command benches: reading a file whose absence is a failed bench."""


def read_or_fail(path, error):
    """The text of path; a missing or unreadable file raises error (the bench's own exception)."""
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as exc:
        raise error(f"cannot read {path}: {exc}")
