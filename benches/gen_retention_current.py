#!/usr/bin/env python3
"""Writes retention_current.sp, the idle core with VDDA at vret, and retention_blocks.sp, the periphery's
blocks idle on their own VDD sources."""

from pathlib import Path

import gen_hold_current as hold
import kt_drive as drive

HERE = Path(__file__).resolve().parent
ROWDEC = HERE.parent / "cells" / "kt_rowdec.spice"
SETTLE, STOP, DATA = hold.SETTLE, hold.STOP, hold.DATA

# block supplies of retention_blocks.sp, besides the columns' own for each data value
BLOCKS = ["wldrv", "phase", "predec", "boost", "replica"]
# The VWL current of the sixteen drivers runs through the boost's switch, so it is read on its own and
# moved from the boost to the drivers.
ROW_VWL = "vvwl_wldrv"
TAILS = "vvdd_tails"

# the array's devices on the lines that the blocks hold, as in kt_bitcell and kt_row
ACCESS = "sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1"
READ = "sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"
TAIL_DOWN = "sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1"
TAIL_UP = "sg13_lv_pmos w=3.0u l=0.13u ng=6 m=1"


def supply(block):
    return f"vvdd_{block}"


def columns(name):
    return f"columns_{name}"


def core_deck():
    body = hold.idle_cores("{vret}", ", its array at vret")
    sources = [f"vvdd_{name}" for name in DATA] + [f"vvdda_{name}" for name in DATA]
    return drive.deck("koktail retention current: both supplies of idle cores with VDDA at vret", "gen_retention_current.py",
                      body, STOP, [], "retention_current.raw", max_step=10e-9, currents=sources, usage=drive.COUNTS)


def replica():
    """The replica wordline's devices from kt_rowdec, on their own supply with ACCR and ACCW low."""
    nets = {"VDD": "vdd_replica", "VSS": "0", "ACCR": "0", "ACCW": "0", "WLREP": "wlrep", "REPB": "repb", "REPS": "reps"}
    lines = [line.split() for line in ROWDEC.read_text().splitlines() if line.startswith("xrep")]
    return [" ".join([words[0], *(nets[net] for net in words[1:5]), *words[5:]]) for words in lines]


def row_drivers():
    """Sixteen drivers with row 0 predecoded, as A = 0 leaves it, and ACCR, ACCW and ASSIST low."""
    lines = []
    for row in range(drive.WORDS):
        pa = "vdd_predec" if row % 4 == 0 else "0"
        pb = "vdd_predec" if row // 4 == 0 else "0"
        lines.append(f"xdrv{row} {pa} {pb} 0 0 0 vwl_wldrv rwl{row} wwl{row} tail{row} vdd_wldrv 0 kt_wldrv")
    return lines


def row_tails():
    """The tail devices of each row, whose gates load TAIL. VT stays at VSS through MT as in the array."""
    lines = []
    for row in range(drive.WORDS):
        lines += [f"xmt{row} vt{row} tail{row} 0 0 {TAIL_DOWN}", f"xml{row} vt{row} tail{row} vdd_tails vdd_tails {TAIL_UP}"]
    return lines


def column_block(name, value):
    """Sixteen columns idle: PCHB, LAT, WEN and DIN low, so RL is precharged and the write driver holds WBL
    high. Each line carries the access or read devices of its sixteen cells, off, with their cell side at the
    level that the data leaves there."""
    node = f"vdd_{columns(name)}"
    q, qb = ("0", f"cell_{name}") if value & 1 == 0 else (f"cell_{name}", "0")
    lines = [f"{supply(columns(name))} {node} 0 {{vdd}}", f"vcell_{name} cell_{name} 0 {{vret}}"]
    for bit in range(drive.BITS):
        rl, wbl, so = f"rl{bit}_{name}", f"wbl{bit}_{name}", f"so{bit}_{name}"
        lines += [
            f"xprecharge{bit}_{name} {rl} 0 {so} {node} kt_precharge",
            f"xsense{bit}_{name} {rl} 0 {so} dout{bit}_{name} {node} 0 kt_sense",
            f"xwdrv{bit}_{name} 0 0 {wbl} {node} 0 kt_wdrv",
        ]
        for row in range(drive.WORDS):
            lines += [f"xnw{row}_{bit}_{name} {wbl} 0 {q} 0 {ACCESS}", f"xnrd{row}_{bit}_{name} {rl} 0 {qb} 0 {READ}"]
    return lines


def blocks_deck():
    body = [
        "* Every block sits alone on its own VDD source, its inputs at their idle levels in the core. A low",
        "* input is tied to VSS. A high one is tied to the supply of the block that drives it, so the gate",
        "* current that it draws is charged to that driver, as in the core.",
        "",
        "* phase generator: CLK, CE, WE low, WLREP low from the replica",
        f"{supply('phase')} vdd_phase 0 {{vdd}}",
        "xphase 0 0 0 0 accr accw assist pchb lat wen vdd_phase 0 kt_phase",
        "",
        "* predecoders: A low, so PA0 and PB0 are high",
        f"{supply('predec')} vdd_predec 0 {{vdd}}",
        "xpredeclow 0 0 pa0 pa1 pa2 pa3 vdd_predec 0 kt_predec",
        "xpredechigh 0 0 pb0 pb1 pb2 pb3 vdd_predec 0 kt_predec",
        "",
        "* boost: ASSIST low, so its switch holds VWL at VDD",
        f"{supply('boost')} vdd_boost 0 {{vdd}}",
        "xboost 0 vwl vdd_boost 0 kt_boost",
        "",
        "* wordline drivers on VWL through the boost's switch",
        "* The VWL well holds the drivers' stripe and the boost's switch, and is charged to the drivers. RWL and",
        "* WWL are low and load nothing, because the cells' gate current flows to VSS through the pull-downs.",
        f"{supply('wldrv')} vdd_wldrv 0 {{vdd}}",
        f"{ROW_VWL} vwl_wldrv vwl 0",
        *row_drivers(),
        drive.well_junction("vwl_wldrv"),
        "",
        "* row tails of the array on TAIL, with the lift devices on the array's own VDD",
        f"{TAILS} vdd_tails 0 {{vdd}}",
        *row_tails(),
        "",
        "* replica wordline: ACCR and ACCW low",
        f"{supply('replica')} vdd_replica 0 {{vdd}}",
        *replica(),
    ]
    for name, value in DATA.items():
        body += ["", f"* columns over cells holding {value & 1}", *column_block(name, value)]
    sources = [supply(block) for block in BLOCKS] + [supply(columns(name)) for name in DATA] + [ROW_VWL, TAILS]
    lines = drive.deck("koktail retention blocks: VDD current of each periphery block, idle", "gen_retention_current.py",
                       body, STOP, [], "retention_blocks.raw", include=drive.WELL, max_step=10e-9, currents=sources,
                       usage=drive.COUNTS)
    # drive.deck includes the well file once more for the junction
    lines.remove(f".include {drive.WELL}")
    return lines


DECKS = {"retention_current.sp": core_deck, "retention_blocks.sp": blocks_deck}


if __name__ == "__main__":
    for deck, write in DECKS.items():
        (HERE / deck).write_text("\n".join(write()) + "\n")
