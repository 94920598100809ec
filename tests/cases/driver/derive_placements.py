import json
from pathlib import Path

HERE = Path(__file__).parent
MADE_BY = "written by python tests/cases/driver/derive_placements.py from placement/ubx_pair.txt"


def write(path, placement):
    (HERE / path).write_text(json.dumps(placement, sort_keys=True) + "\n")


def main():
    good = json.loads((HERE / "placement" / "ubx_pair.txt").read_text())

    stale = json.loads(json.dumps(good))
    stale["transistor_nets"]["M1_1"][1] = "A_N"
    stale["description"] = f"{MADE_BY}, with the gate of M1_1 changed from A to A_N as a schematic edit would"
    write("stale/placement/ubx_pair.txt", stale)

    bad_row = json.loads(json.dumps(good))
    bad_row["transistor_locations"]["M1_1"][1] = 2
    bad_row["description"] = f"{MADE_BY}, with M1_1 moved to row 2, which a two-row cell does not have"
    write("placement_bad_row.txt", bad_row)

    # cut inside the first location, so the file is not valid JSON
    garbled = dict(good, description=f"{MADE_BY}, cut off inside transistor_locations")
    text = json.dumps(garbled, sort_keys=True)
    cut = text.index('"transistor_locations"') + len('"transistor_locations": {"M1_0": [')
    (HERE / "placement_garbled.txt").write_text(text[:cut] + "\n")


if __name__ == "__main__":
    main()
