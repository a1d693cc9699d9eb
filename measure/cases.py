import tomllib
from pathlib import Path


def read_entries(path, tables, error):
    """Named entries of the given case tables as (table, entry); a bad file raises error."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            content = tomllib.load(handle)
    except OSError as problem:
        raise error(f"cannot read case file {path}: {problem.strerror}") from problem
    except tomllib.TOMLDecodeError as problem:
        raise error(f"cannot parse case file {path}: {problem}") from problem

    entries = []
    for table in tables:
        found = content.get(table, [])
        if not isinstance(found, list):
            raise error(f"{table} in {path} is not an array of tables")
        for entry in found:
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str) or not name:
                raise error(f"{table} in {path} has an entry without a name")
            entries.append((table, entry))
    if not entries:
        raise error(f"case file {path} has no case with a kit PCell twin")
    return entries
