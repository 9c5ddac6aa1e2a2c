"""DC bench: worst output common-mode error over the code sweeps, the signed full scale, and the
nonlinearity of the current-to-voltage transfer over the ADC's span."""

import os
import sys

import numpy as np

from dsmeas import rundata, stairs

CODES = 65
COMMON_MODE = 0.600
ADC_SPAN = {1: 0.5, 0: 0.25}
ADC_CODES = 1024
# The common mode is read against the 25 mV output_cm row; a stair whose common mode still moves
# by more than a thousandth of that over the last settle interval gives no reading.
CM_BOUND = 25e-6


class DcError(ValueError):
    pass


def read_staircase(path, sweeps=2):
    """Rows of (code, outp, outn) for each sweep, from a wrdata file of v(stair), v(outp), v(outn)
    over the settled staircase of stairs.dc_steps(), each code read at the end of its stair, with
    each stair's drift over its last settle interval: of V_diff, and of the common mode. Nothing
    is judged here; main() judges each figure on the drift of what it reads."""
    try:
        data = rundata.read_table(path, DcError)
    except OSError as error:
        raise DcError(f"{path}: {error.strerror}") from None
    steps = stairs.dc_steps()
    try:
        readings, changes = stairs.stair_readings(data, len(steps))
    except stairs.SettleError as problem:
        raise DcError(f"{path}: {problem}") from None
    found = {(state["SWEEP"], state["CODE"]): (float(state["CODE"]), outp, outn)
             for state, (outp, outn) in zip(steps, readings)}
    result = []
    for sweep in range(sweeps):
        rows = [found.get((sweep, code)) for code in range(CODES)]
        if None in rows:
            raise DcError(f"{path}: sweep {sweep} lacks code {rows.index(None)}")
        result.append(rows)
    return result, np.abs(changes[:, 0] - changes[:, 1]), np.abs(changes[:, 0] + changes[:, 1]) / 2


def common_mode_error(sweeps):
    """The error of largest size, with its sign, in volts: (OUTP + OUTN) / 2 - 0.6."""
    errors = [(outp + outn) / 2 - COMMON_MODE for rows in sweeps for _, outp, outn in rows]
    if not errors:
        raise DcError("no sweep to judge")
    return max(errors, key=abs)


def full_scale(rows):
    """Vdiff at MSB 64 minus Vdiff at MSB 0, signed, so an inverted output reads negative."""
    return (rows[-1][1] - rows[-1][2]) - (rows[0][1] - rows[0][2])


def adc_span(text):
    """The ADC's span for SIGNOFF_UPPER, which may be written as 1 or 1.0 (and 0 or 0.0)."""
    if text is None:
        raise DcError("SIGNOFF_UPPER is not set")
    try:
        upper = float(text)
    except ValueError:
        raise DcError(f"SIGNOFF_UPPER must be 0 or 1, not {text!r}") from None
    if upper not in ADC_SPAN:
        raise DcError(f"SIGNOFF_UPPER must be 0 or 1, not {text!r}")
    return ADC_SPAN[upper]


def transfer_nonlinearity(rows, span):
    """Largest deviation of Vdiff from the line through the first and last codes inside the ADC's
    span, in ADC LSB. Without mismatch every unit is equal, so this is the I-to-V bend alone."""
    inside = [(code, outp - outn) for code, outp, outn in rows if abs(outp - outn) <= span / 2]
    if len(inside) < 3:
        raise DcError(f"fewer than 3 codes inside the ADC span of {span} V")
    (first, low), (last, high) = inside[0], inside[-1]
    slope = (high - low) / (last - first)
    if slope <= 0:
        raise DcError("the transfer does not rise with the code")
    deviation = max((diff - low - slope * (code - first) for code, diff in inside), key=abs)
    return deviation / (span / ADC_CODES)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m dsmeas.dc WRDATA (the settled staircase of v(stair), v(outp), v(outn))",
              file=sys.stderr)
        return 2
    try:
        span = adc_span(os.environ.get("SIGNOFF_UPPER"))
        sweeps, diff_drifts, cm_drifts = read_staircase(arguments[0])
        problem = stairs.unsettled(cm_drifts, CM_BOUND, what="the common mode")
        if problem:
            raise DcError(f"{arguments[0]}: {problem}")
        error = common_mode_error(sweeps)
    except DcError as problem:
        print(f"dc: {problem}", file=sys.stderr)
        return 1
    print(f"cm_error_signed_mv = {error * 1e3:.3f}")
    print(f"cm_error_mv = {abs(error) * 1e3:.3f}")
    print(f"settle_drift_uv = {np.max(diff_drifts) * 1e6:.4f}")

    # The deck holds each stair until V_diff settles to stairs.DC_BOUND, which the bend needs. A
    # stair still moving after its longest hold leaves the full scale and the bend unmeasured, and
    # signoff reports them as not measured; the common mode above, which its own bound judges,
    # still judges the circuit (an inverted common-mode loop can leave V_diff creeping).
    problem = stairs.unsettled(diff_drifts, stairs.DC_BOUND)
    if problem:
        print(f"dc: no full scale or I-to-V bend: {arguments[0]}: {problem}", file=sys.stderr)
        return 0
    print(f"fs_vpp = {full_scale(sweeps[0]):.5f}")

    # A transfer that does not rise has no bend. The common mode and full scale above still judge
    # the broken circuit, and signoff reports the missing iv_inl_lsb as not measured.
    try:
        bend = max((transfer_nonlinearity(rows, span) for rows in sweeps), key=abs)
    except DcError as problem:
        print(f"dc: no I-to-V bend: {problem}", file=sys.stderr)
        return 0
    print(f"iv_inl_signed_lsb = {bend:.4f}")
    print(f"iv_inl_lsb = {abs(bend):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
