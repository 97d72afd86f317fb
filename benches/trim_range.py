import sys

from benches.trim import note, run_codes, sweep_codes
from tsense import reading, spice, testbench
from tsense.trim import CODES, span_and_step


def main():
    folder, vdd, coefficients = spice.environment_folder(), testbench.supply(), reading.load_coefficients()
    nominal = run_codes(folder, vdd, coefficients, [0], "nominal_code")
    try:
        readings = sweep_codes(folder, vdd, coefficients, "gray")
    except spice.SpiceError as error:
        # A fresh operating point per code takes about six times as long
        note(f"the Gray-order sweep failed ({error}); every code again from a fresh operating point")
        readings = run_codes(folder, vdd, coefficients, list(CODES), "codes", fallback=False)
    if abs(readings[0] - nominal[0]) > 1e-3:
        raise spice.SpiceError(f"code 0 reads {readings[0]:.4f} C in the sweep but {nominal[0]:.4f} C from scratch")
    span, step = span_and_step(readings)
    print(f"span_c = {span:.6g}")
    print(f"step_c = {step:.6g}")
    print(f"reach_up_c = {readings[63] - readings[0]:.6g}")
    print(f"reach_down_c = {readings[0] - readings[-64]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, reading.ReadingError) as error:
        print(f"trim_range bench failed: {error}", file=sys.stderr)
        sys.exit(1)
