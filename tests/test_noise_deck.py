import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def cap_sizes(path, names):
    sizes = {}
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in names and "cap_cmim" in fields:
            sizes[fields[0]] = re.findall(r"\b([wl])=(\S+)", line)
    return sizes


def test_capacitor_copies_match_the_slice():
    cell = cap_sizes("cells/pz_slice.spice", {"xc1p", "xc2p", "xc3p"})
    deck = cap_sizes("benches/noise.sp", {"xcopy1", "xcopy2", "xcopy3"})
    assert len(cell) == 3 and len(deck) == 3
    for index in (1, 2, 3):
        assert deck[f"xcopy{index}"] == cell[f"xc{index}p"]
