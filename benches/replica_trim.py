"""The replica holds at the calibrated code and loses its 1 one code weaker, each from its settled rail, and the
array cell's hold SNM at that code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import bench, calibrate, holdsnm, pattern, waveform  # noqa: E402


def main():
    words = pattern.checkerboard()
    found = calibrate.search(words)
    figures = calibrate.report(found)
    code, level = found["code"], bench.vdd()
    if not found["held"] or code == 0:
        figures |= {"holds_at_code": 0, "fails_one_weaker": 0}
    else:
        # Both are taken again here, in folders of their own, rather than read back from the search.
        det_code = bench.replica_after_sleep(found["rail"], "at_code")
        figures["holds_at_code"] = int(waveform.logic_value(det_code, level) == 1)
        figures["snm_mv"] = min(holdsnm.hold_snm(found["rail"], "snm")) * 1e3
        try:
            weaker = calibrate.rail_at(found, code - 1)
        except ValueError:
            figures["fails_one_weaker"] = 1  # the rail rises past the top of the solved span
        else:
            figures["rail_one_weaker_v"] = weaker
            if weaker >= calibrate.loss_limit(found):
                figures["fails_one_weaker"] = 1  # above the loss rail the replica's own supply has collapsed
            else:
                det_weaker = bench.replica_after_sleep(weaker, "one_weaker")
                figures["fails_one_weaker"] = int(waveform.logic_value(det_weaker, level) == 0)
    bench.print_figures(figures)


if __name__ == "__main__":
    main()
