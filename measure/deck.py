import re
from pathlib import Path

from .waves import MeasureError

RELATIVE_INCLUDE = re.compile(r"^\.include\s+([^/\s]\S*)\s*$", re.IGNORECASE | re.MULTILINE)


def absolute_includes(text, folder):
    """A deck's text with each relative .include resolved against folder, so that the deck runs from any folder."""

    def absolute(found):
        path = (Path(folder) / found.group(1)).resolve()
        if not path.is_file():
            raise MeasureError(f"the deck includes {path}, which is missing; run make injector first")
        return f".include {path}"

    return RELATIVE_INCLUDE.sub(absolute, text)
