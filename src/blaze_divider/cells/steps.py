"""Step study and combination cells"""

from dataclasses import replace

from ..latch import RATIOS, RELEASED_CLOCK_BUFFER, LatchSpec

SWITCHES = ("split_feedback", "parallel_pmos", "stacked_nmos")


def combo_name(spec: LatchSpec) -> str:
    """bd33_combo_sSpPnN_rRR: each switch as 0 or 1, the ratio times ten"""
    split, parallel, stacked = (int(getattr(spec, switch)) for switch in SWITCHES)
    return f"bd33_combo_s{split}p{parallel}n{stacked}_r{round(10 * spec.lower_pmos_ratio)}"


def _combos() -> dict:
    cells = {}
    for split in (False, True):
        for parallel in (False, True):
            for stacked in (False, True):
                for ratio in RATIOS:
                    spec = LatchSpec(
                        lower_pmos_ratio=ratio, split_feedback=split, parallel_pmos=parallel,
                        stacked_nmos=stacked, clock_buffer=RELEASED_CLOCK_BUFFER,
                    )
                    cells[combo_name(spec)] = spec
    return cells


# Every combination of the three switches and the three ratios, with the hardened cells' clock buffer
COMBOS = _combos()

# The step study's cells: h15 with each switch taken away, and plain with each step added
_ALL15 = LatchSpec.hardened(1.5)
STUDY = {
    "bd33_step_all15": _ALL15,
    "bd33_step_all15_nosplit": replace(_ALL15, split_feedback=False),
    "bd33_step_all15_noparallel": replace(_ALL15, parallel_pmos=False),
    "bd33_step_all15_nostacked": replace(_ALL15, stacked_nmos=False),
    "bd33_step_split": LatchSpec(split_feedback=True),
    "bd33_step_parallel": LatchSpec(parallel_pmos=True),
    "bd33_step_stacked": LatchSpec(stacked_nmos=True),
    "bd33_step_ratio15": LatchSpec(lower_pmos_ratio=1.5),
}

# The rival is no LatchSpec: cells.rival draws the plain circuit in fingers, scaled up to h15's area
RIVAL = "bd33_step_rival"
