"""Points where the model meets the transistors."""

from model.plateaus import LOADS, RAILS, TEMPS, BenchError

SPREAD_CODES = (-16, -8, 8, 15)
COMPARE_TEMPS = (0, 27, 50, 85)
TRIMMED = "trimmed"

# The trimmed code runs at the four rail and load corners, which calibration
# never visits even at code 0, and at two points between the calibration
# rails and loads. Each spread code runs at the trim point, at one corner and
# at one point off the grid. The loop settles slowest at no load, so every rail
# step stays within 0.9 V and the only rise into no load is 0.5 V (a 1.5 V rise
# at no load was still moving by 22 uV after 20 us at ss_cold and 0 C).
SEQUENCE = (
    (TRIMMED, 1.8, 0.0),
    (-8, 1.8, 0.0),
    (-8, 2.4, 1e-3),
    (-8, 2.8, 0.5e-3),
    (TRIMMED, 2.8, 0.5e-3),
    (TRIMMED, 3.3, 0.0),
    (-16, 3.3, 0.0),
    (-16, 2.4, 1e-3),
    (-16, 2.0, 2e-3),
    (TRIMMED, 2.0, 2e-3),
    (8, 2.0, 0.5e-3),
    (8, 2.4, 1e-3),
    (8, 3.3, 3e-3),
    (TRIMMED, 3.3, 3e-3),
    (15, 2.8, 2e-3),
    (15, 2.4, 1e-3),
    (15, 1.8, 3e-3),
    (TRIMMED, 1.8, 3e-3),
)


def calibration_points(code0_points, temps=TEMPS):
    """(code, rail, load, temp) of every closed-loop calibration run."""
    return {(0, rail, load, temp) for rail, load in code0_points for temp in temps}


def plan(trim_code):
    """Plateaus (code, rail, load) of the comparison, the same at every temperature."""
    return [(trim_code if code == TRIMMED else code, rail, load) for code, rail, load in SEQUENCE]


def same_point(first, second):
    return first[0] == second[0] and abs(first[1] - second[1]) < 1e-9 and abs(first[2] - second[2]) < 1e-12 and first[3] == second[3]


def check_apart(compared, calibration):
    """Fail if any compared point is one of the calibration runs."""
    shared = [point for point in compared if any(same_point(point, run) for run in calibration)]
    if shared:
        raise BenchError(f"{len(shared)} compared points are calibration runs, first {describe(shared[0])}")


def on_grid(values, value, tolerance):
    return any(abs(value - grid) < tolerance for grid in values)


def off_grid(point):
    """Whether the rail, load or temperature lies between the calibration grid's own values."""
    _, rail, load, temp = point
    return not (on_grid(RAILS, rail, 1e-9) and on_grid(LOADS, load, 1e-12) and on_grid(TEMPS, temp, 1e-9))


def describe(point):
    code, rail, load, temp = point
    return f"code {code:+d}, {temp:g} C, {rail:.1f} V, {load * 1e3:g} mA"


def worst(rows):
    """Row (point, model, transistors) with the largest difference; a tie goes to the first."""
    if not rows:
        raise BenchError("no compared points in this class")
    largest = rows[0]
    for row in rows[1:]:
        if abs(row[1] - row[2]) > abs(largest[1] - largest[2]):
            largest = row
    return largest


def difference_mv(row):
    _, predicted, measured = row
    return abs(predicted - measured) * 1e3


def classes(rows):
    """Worst row of all points, of the spread codes and of the points off the grid."""
    return {
        "all": worst(rows),
        "spread": worst([row for row in rows if row[0][0] in SPREAD_CODES]),
        "off_grid": worst([row for row in rows if off_grid(row[0])]),
    }
