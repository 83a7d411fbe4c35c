"""Types out spice/rf_column.sp: the 16 cell instances and their word-line wire estimates are regular, the rest is hand-written here."""
from pathlib import Path

ROWS = 16

HEAD = """* rf16x16 column: 16 cells, read sense, write drivers, footer slice
* Written by tools/write_column.py, which types the regular cell and wire lines; the devices are hand-written there.
"""

BODY = """
* The cells run from VDDA, which the level above ties to VDD, so that benches can tell the array's
* supply current from that of the periphery.

* WIRE ESTIMATES
* Bitlines run 16 cell pitches of 2.4 um on Metal2 (0.2 fF/um), word lines one 3 um cell width each.
CRBL RBL VSS 8f
CWBL WBL VSS 8f
CWBLB WBLB VSS 8f
{wl_wire}

* PRECHARGE AND KEEPER
XPRE RBL PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; restores about 20 fF of RBL in under 0.3 ns at ss
XKEEP1 KEEPM SO VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; two in series, so the read stack wins by about 5x
XKEEP2 RBL SO KEEPM VDD sg13_lv_pmos w=0.15u l=0.13u
XCLR RBL SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; holds RBL low in sleep, so no read stack leaks

* SENSE
* The inverter is skewed high (trip near 0.6 VDD), so SO rises early on a falling RBL.
XSP SO RBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; strong pull-up sets the high trip point
XSN SO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, keeps the trip point high

* WRITE DRIVERS
* wbl = inv(inv(nand(WDEN, inv(DL)))), wblb = inv(inv(nand(WDEN, DL))), both bitlines idle high
XDLP DLB DL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDLN DLB DL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNAP1 NT DLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNAP2 NT WDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNAN1 NT DLB NTM VSS sg13_lv_nmos w=0.3u l=0.13u  ; stacked pair, twice the single width
XNAN2 NTM WDEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNBP1 NC DL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNBP2 NC WDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNBN1 NC DL NCM VSS sg13_lv_nmos w=0.3u l=0.13u
XNBN2 NCM WDEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XITP NTI NT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XITN NTI NT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XICP NCI NC VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XICN NCI NC VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWTP WBL NTI VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; drives 16 access drains and 8 fF in about 0.1 ns
XWTN WBL NTI VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; must hold a written 0 against the cell pull-up
XWCP WBLB NCI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWCN WBLB NCI VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* FOOTER SLICE
XFOOT VVSS FON G5 G4 GX VSS rf_footslice
.ends rf_column
"""

SLICE = """
* The active path is a stacked pair, because a single device off in sleep leaks as much as the weakest
* codes at fs and would keep code 0 from losing the replica. Clamp units are three diode levels,
* the top one of minimum width. The top gate is the bit's select line, so a selected unit is diode-connected to
* VVSS and a deselected one is off. Each slice holds two bit-5 units, one bit-4 unit and one unit of the
* bit that the level above wires to GX.
.subckt rf_footslice VVSS FON G5 G4 GX VSS
XACT1 VVSS FON ACTM VSS sg13_lv_nmos w=1.5u l=0.13u  ; 16 pairs, about 200 ohm for the write current of one word
XACT2 ACTM FON VSS VSS sg13_lv_nmos w=1.5u l=0.13u
{units}
.ends rf_footslice
"""

UNIT = """XU{n}A VVSS {gate} U{n}A VSS sg13_lv_nmos w=0.15u l=0.13u{note_top}
XU{n}B U{n}A U{n}A U{n}B VSS sg13_lv_nmos w=0.6u l=0.13u{note_middle}
XU{n}C U{n}B U{n}B VSS VSS sg13_lv_nmos w=1.5u l=0.13u{note_bottom}"""


def column():
    word_lines = " ".join(f"WWL{row}" for row in range(ROWS)) + " " + " ".join(f"RWL{row}" for row in range(ROWS))
    ports = f"SO {word_lines} DL WDEN PRE_N SLP FON G5 G4 GX VVSS VDDA VDD VSS"
    cells = "\n".join(f"XCELL{row} RBL WBL WBLB WWL{row} RWL{row} VDDA VVSS VSS rf_bitcell" for row in range(ROWS))
    wl_wire = "\n".join(f"CWW{row} WWL{row} VSS 0.6f\nCRW{row} RWL{row} VSS 0.6f" for row in range(ROWS))
    gates = ["G5", "G5", "G4", "GX"]
    notes = {"note_top": "  ; minimum, sets the unit's current", "note_middle": "  ; wider lower levels take less of the rail,",
             "note_bottom": "  ; so that code 63 still holds at sf 0 C"}
    units = "\n".join(UNIT.format(n=n + 1, gate=gate, **(notes if n == 0 else dict.fromkeys(notes, "")))
                      for n, gate in enumerate(gates))
    return (HEAD + f".subckt rf_column {ports}\n\n* CELLS\n{cells}\n" + BODY.format(wl_wire=wl_wire)
            + SLICE.format(units=units))


if __name__ == "__main__":
    Path(__file__).resolve().parents[1].joinpath("spice/rf_column.sp").write_text(column())
