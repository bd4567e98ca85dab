"""Shared by the project's command benches: reading a file whose absence is a failed bench."""


def read_or_fail(path, error):
    """The text of path; a missing or unreadable file raises error (the bench's own exception)."""
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as exc:
        raise error(f"cannot read {path}: {exc}")


def one_figure(text, name, error, where="", sep="="):
    """The one finite value of the line `name = X` in text (sep "=": spaces around it allowed; sep
    None: the name and the value apart by spaces or tabs, as a report table writes them). Absent,
    doubled, garbled or not finite raises error (the caller's exception), naming `where`."""
    import math
    import re
    mid = r"\s*=\s*" if sep == "=" else r"[ \t]+"
    hits = re.findall(r"^\s*" + re.escape(name) + mid + r"(\S+)[ \t]*$", text, re.M)
    at = f"{where}: " if where else ""
    if len(hits) != 1:
        raise error(f"{at}{name} found {len(hits)} times")
    try:
        value = float(hits[0])
    except ValueError:
        raise error(f"{at}garbled {name} {hits[0]!r}")
    if not math.isfinite(value):
        raise error(f"{at}{name} is {hits[0]}")
    return value


def all_figures(text, error, where="", name=r"\S+"):
    """{name: value} of every line `name = X` in text whose name matches the pattern `name`; a
    name printed twice, or a value that is garbled or not finite, raises error (the caller's
    exception), naming `where`."""
    import math
    import re
    at = f"{where}: " if where else ""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(" + name + r")\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        key = m.group(1)
        if key in found:
            raise error(f"{at}{key} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise error(f"{at}{key}: garbled number {m.group(2)!r}")
        if not math.isfinite(value):
            raise error(f"{at}{key}: not a finite number")
        found[key] = value
    return found
