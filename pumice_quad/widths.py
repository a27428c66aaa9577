# ----------------------------------------------------------------------
# widths.py   switch width study against gain, LO power and isolation
# ----------------------------------------------------------------------
import argparse
import sys

from pumice_quad import budget, conductance, ring, sizing, triode_fit
from pumice_quad.sizing import coupling_for_loss, gate_divider, operating_point

# ----------------------------------------------------------------------
# width study
# ----------------------------------------------------------------------
STUDY_UNIT_WIDTHS = (2.5e-6, 3.75e-6, 5e-6, 7.5e-6, 10e-6)


def scaled_design(design, corner, vgb, unit_width):
    """Design at another unit width, Cg kept at k = 0.8 and Crf at 0.3 dB."""
    scaled = design.with_values(unit_width=unit_width)
    theta = conductance.phase_grid()
    for _ in range(3):
        _, _, load = gate_divider(scaled, corner, vgb, theta)
        scaled = scaled.with_values(gate_capacitance=4.0 * load)
    coupling, _ = coupling_for_loss(scaled, corner, vgb)
    return scaled.with_values(coupling_capacitance=coupling)


def width_study(design, corners, biases, unit_widths=STUDY_UNIT_WIDTHS, budget_sets=60):
    rows = []
    for unit_width in unit_widths:
        row = {"switch_width": design.units * unit_width}
        for name, corner in corners.items():
            scaled = scaled_design(design, corner, biases[name], unit_width)
            point = operating_point(scaled, corner, biases[name])
            row[name] = ring.Gains.db(point.gains.over_pins)
            if name == "tt":
                row["lo_power"] = point.lo_power
                row["coupling"] = scaled.coupling_capacitance
                row["gate"] = scaled.gate_capacitance
                result = budget.monte_carlo(scaled, corner, biases[name], budget_sets)
                row["rf_if"] = result.rf_worst_db
                row["lo_if"] = result.lo_worst_db
        rows.append(row)
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Quad gain, LO power and isolation against unit width.")
    parser.add_argument("--fit", default=str(triode_fit.DEFAULT_OUTPUT))
    options = parser.parse_args(arguments)

    corners = sizing.load_corners(options.fit)
    print(f"{'W um':>5s} {'tt dB':>6s} {'ss dB':>6s} {'ff dB':>6s} {'LO mW':>6s} "
          f"{'Crf pF':>7s} {'Cg pF':>6s} {'RF-IF':>6s} {'LO-IF':>6s}")
    for row in width_study(sizing.QuadDesign(), corners, sizing.REPLICA_VGB):
        print(f"{row['switch_width'] * 1e6:5.0f} {row['tt']:6.2f} {row['ss']:6.2f} "
              f"{row['ff']:6.2f} {row['lo_power'] * 1e3:6.2f} {row['coupling'] * 1e12:7.2f} "
              f"{row['gate'] * 1e12:6.2f} {row['rf_if']:6.1f} {row['lo_if']:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
