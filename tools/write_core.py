"""Types out spice/rf_core.sp, the level above the blocks, whose instance lines are regular."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas.trim import BITS as CODE_BITS  # noqa: E402

WORDS, BITS = 16, 16
# Each slice holds clamp groups of 8, 8 and 1 units on its pins GA, GB and GC.
CLAMP_GA = ["G7"] * 16
CLAMP_GB = ["G6"] * 8 + ["G5"] * 4 + ["G4"] * 2 + ["VSS"] * 2
CLAMP_GC = ["G3"] * 8 + ["G2"] * 4 + ["G1"] * 2 + ["G0"] + ["VSS"]


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def core():
    ports = " ".join([bus("Q", BITS), "DET CLK WE", bus("WA", 4), bus("D", BITS), "RE", bus("RA", 4),
                      "SLEEP", bus("CODE", CODE_BITS), "REP_WE REP_D DET_EN VVSS VDDA VDD VSS"])
    lines = [
        "* rf16x16 core: control, periphery supply, two row decoders, 16 columns, outputs, footer driver and replica",
        "* Written by tools/write_core.py, which types the regular instance lines.",
        f".subckt rf_core {ports}",
        "* VVSS is a pin so that a test can watch or force the sleep rail; the macro leaves it open.",
        "",
        "* CONTROL",
        f"XCTRL {bus('WA_L', 4)} {bus('RA_L', 4)} {bus('DL', BITS)} WWL_EN RWL_EN WDEN PRE_N DOEN SLP SLP_N "
        f"CLK WE {bus('WA', 4)} {bus('D', BITS)} RE {bus('RA', 4)} SLEEP DWL_W DWL_R PGOOD WL_HOLD VDDP VDD VSS rf_ctrl",
        "",
        "* PERIPHERY SUPPLY",
        "XPSUP VDDP PGOOD SLP_N VDD VSS rf_psupply",
        "",
        "* ROW DECODERS",
        f"XWDEC {bus('WWL', WORDS)} DWL_W {bus('WA_L', 4)} WWL_EN WL_HOLD VDDP VSS rf_rowdec",
        f"XRDEC {bus('RWL', WORDS)} DWL_R {bus('RA_L', 4)} RWL_EN WL_HOLD VDDP VSS rf_rowdec",
        "",
        "* COLUMNS",
    ]
    for bit in range(BITS):
        lines.append(f"XCOL{bit} SO{bit} {bus('WWL', WORDS)} {bus('RWL', WORDS)} DL{bit} WDEN PRE_N SLP FON "
                     f"{CLAMP_GA[bit]} {CLAMP_GB[bit]} {CLAMP_GC[bit]} VVSS VDDA VDD VSS rf_column")
    lines += ["", "* OUTPUTS"]
    lines += [f"XDOUT{bit} Q{bit} SO{bit} DOEN VDD VSS rf_dout" for bit in range(BITS)]
    lines += [
        "",
        "* FOOTER AND REPLICA",
        f"XFOOT FON {bus('G', CODE_BITS)} {bus('CODE', CODE_BITS)} SLP VVSS VDD VSS rf_footdrv",
        "XREP DET REP_WE REP_D DET_EN VVSS VDDA VDD VSS rf_replica",
        "CVVSS VVSS VSS 50f  ; wire estimate, the rail across 16 columns and the replica",
        ".ends rf_core",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).resolve().parents[1].joinpath("spice/rf_core.sp").write_text(core())
