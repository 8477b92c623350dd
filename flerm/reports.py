"""Reading the logs and reports of the tools that the logic benches run."""
from pathlib import Path


class ReportError(ValueError):
    pass


def read(path, missing="missing"):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: {missing}")
    return path.read_text()
