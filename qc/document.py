# ---------------------------------------------------------------------------
# document.py: generated sections inside written documents
# ---------------------------------------------------------------------------
"""A generated section sits between two comment lines of an RST document,

    .. begin generated: NAME
    .. end generated: NAME

and its generator replaces what lies between them, so the document reads
whole on a web viewer and its prose stays written by hand."""

from pathlib import Path

BEGIN = ".. begin generated: {}"
END = ".. end generated: {}"


class DocumentError(RuntimeError):
    """A document or one of its section markers is missing or doubled."""


def replace_sections(text, sections, where="document"):
    """`text` with each section of `sections` (name to RST) put between its markers."""
    lines = text.split("\n")
    for name, body in sections.items():
        starts = [index for index, line in enumerate(lines) if line.rstrip() == BEGIN.format(name)]
        stops = [index for index, line in enumerate(lines) if line.rstrip() == END.format(name)]
        if len(starts) != 1 or len(stops) != 1:
            raise DocumentError(f"{where}: {len(starts)} lines '{BEGIN.format(name)}' and {len(stops)} lines "
                                f"'{END.format(name)}', expected one of each")
        if stops[0] < starts[0]:
            raise DocumentError(f"{where}: the section {name} ends before it begins")
        lines[starts[0] + 1:stops[0]] = [""] + body.strip("\n").split("\n") + [""]
    return "\n".join(lines)


def write_sections(path, sections):
    """Replaces the sections in the document at `path`, all or none."""
    path = Path(path)
    if not path.is_file():
        raise DocumentError(f"{path}: no such document")
    path.write_text(replace_sections(path.read_text(), sections, path))
