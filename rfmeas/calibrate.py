"""The clamp-code search on transistors, as the calibration state machine runs it, one DC sweep a trial."""
from rfmeas import bench, trim


def search(words):
    """Lowest clamp code that holds the replica over the sleeping array storing words.

    A trial holds exactly when the rail settles below the rail at which the replica loses its 1. The array's
    current into the rail falls and the clamp's rises as the rail rises, so that is when, with the rail held at
    the loss point, the clamp sinks more than the array pushes. Each trial is one operating point.
    """
    loss = bench.replica_loss_rail()
    pushed = {}

    def hold(code):
        pushed[code] = bench.pushed_at(code, words, loss, f"trial{len(pushed)}_code{code}")
        return pushed[code] < 0

    found = trim.search(hold)
    found["loss_rail"] = loss
    found["pushed"] = pushed
    return found


def report(found):
    """The figures every calibrated bench prints."""
    return {"cal_code": found["code"], "cal_err": int(found["err"]), "cal_floor": int(found["floor"]),
            "replica_loss_rail_v": found["loss_rail"]}
