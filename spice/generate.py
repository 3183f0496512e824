"""Writing or checking the files that the typeout scripts generate."""

from pathlib import Path


def write_or_check(builders, folder, check):
    """Writes each file of builders ({name: function giving its lines}) into folder, or with check returns the
    names of those that differ from what is there."""
    stale = []
    for name, build in builders.items():
        text = "\n".join(build()) + "\n"
        path = Path(folder) / name
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    return stale
