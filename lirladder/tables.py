"""Rows of the small CSV tables that the layout build writes."""

import csv
from pathlib import Path


def rows(path, header, error):
    """(line number, stripped fields) of every non-empty row under the given header; a file that is missing,
    empty, headed otherwise or with a row of another width raises error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines:
        raise error(f"{path} is empty")
    if [word.strip() for word in lines[0]] != header:
        raise error(f"{path}: the header must read {','.join(header)}")

    table = []
    for number, row in enumerate(lines[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise error(f"{path}, line {number}: {len(row)} fields, not {len(header)}")
        table.append((number, [word.strip() for word in row]))
    return table
