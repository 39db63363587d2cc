"""Static residue of the chopped offset: the mean of the servo's nulls in the two chopper phases
(bench chop_offset). The chopped part of the offset changes sign with the phase and drops out."""

import sys

from measure import offset, wrdata
from measure.post import check_log, report

PHASES = {"ch": "chop_offset_ch.txt", "chb": "chop_offset_chb.txt"}
FULL_SCALE_AGREE = 1e-3      # relative; the passives and the dac do not see the chopper


def measure_phases(tables):
    """tables: {phase: wrdata table}; returns the residue and each phase's offset."""
    if set(tables) != set(PHASES):
        raise wrdata.BadData(f"chop_offset: phases {sorted(tables)}, expected {sorted(PHASES)}")
    figures = {name: offset.measure(table) for name, table in tables.items()}
    ch, chb = figures["ch"], figures["chb"]
    if abs(ch["fs_mv"] - chb["fs_mv"]) > FULL_SCALE_AGREE * abs(ch["fs_mv"]):
        raise wrdata.BadData(f"chop_offset: full scale {ch['fs_mv']:.4f} mV in one phase and {chb['fs_mv']:.4f} mV "
                             "in the other: not the same front end")
    return {
        "residue_uv": (ch["vos_mv"] + chb["vos_mv"]) / 2 * 1e3,
        "vos_ch_mv": ch["vos_mv"],
        "vos_chb_mv": chb["vos_mv"],
        "fs_mv": ch["fs_mv"],
    }


def measure(folder):
    check_log(folder / "run.log")
    return measure_phases({name: wrdata.read(folder / file) for name, file in PHASES.items()})


def main():
    return report("chop_offset", measure)


if __name__ == "__main__":
    sys.exit(main())
