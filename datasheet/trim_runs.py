"""The trim bench's sample folders of one run: trim_result.json and the code sweep of each sample."""
import json
import re
from pathlib import Path

from runs import CORNERS, MissingInput, read_values

CODES = range(-31, 32)


def code_name(code):
    return f"vcode_{'m' if code < 0 else 'p'}{abs(code)}"


def results(folder):
    """{corner: [result dict with 'sample' and 'folder']}, every corner present with the same count."""
    found = {corner: [] for corner in CORNERS}
    for path in folder.points("trim", "*_sample_*"):
        corner, _, sample = path.name.rpartition("_sample_")
        if corner not in found or not sample.isdigit():
            raise MissingInput(f"{folder.label}: {path} is no sample folder of a known corner")
        result_file = path / "trim_result.json"
        if not result_file.is_file():
            raise MissingInput(f"{folder.label}: {result_file} is missing")
        try:
            result = json.loads(result_file.read_text())
        except json.JSONDecodeError as exc:
            raise MissingInput(f"{folder.label}: {result_file} cannot be read: {exc}")
        for key in ("code", "offset_before_mv", "offset_after_mv", "fs_mv"):
            if not isinstance(result.get(key), (int, float)):
                raise MissingInput(f"{folder.label}: {result_file} has no number {key}")
        result.update(sample=int(sample), folder=path)
        found[corner].append(result)
    counts = {corner: len(items) for corner, items in found.items()}
    if min(counts.values()) < 2 or len(set(counts.values())) != 1:
        raise MissingInput(f"{folder.label}: trim samples per corner under {folder.path / 'spec/trim'} are {counts}")
    for items in found.values():
        items.sort(key=lambda r: r["sample"])
    return found


def sweep(result, label):
    """Vout (V) at each code value of one sample, from its sweep.log."""
    got = read_values(Path(result["folder"]) / "sweep.log", [code_name(c) for c in CODES], label)
    return {c: got[code_name(c)] for c in CODES}


def sample_number(where):
    hit = re.search(r"sample (\d+)", where)
    return int(hit[1]) if hit else None
