"""DC bench: worst output common-mode error over the code sweeps, and the signed full scale."""

import sys

CODES = 65
COMMON_MODE = 0.600


class DcError(ValueError):
    pass


def read_sweep(path):
    """Rows of (code, outp, outn) from a wrdata file of a DC sweep of the MSB code 0 to 64."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DcError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            code, outp, outn = (float(word) for word in line.split())
        except ValueError:
            raise DcError(f"{path}:{number}: expected code, v(outp), v(outn) in {line!r}") from None
        rows.append((code, outp, outn))
    if [round(code) for code, _, _ in rows] != list(range(CODES)):
        raise DcError(f"{path}: the sweep does not run over codes 0 to {CODES - 1}")
    return rows


def common_mode_error(sweeps):
    """The error of largest size, with its sign, in volts: (OUTP + OUTN) / 2 - 0.6."""
    errors = [(outp + outn) / 2 - COMMON_MODE for rows in sweeps for _, outp, outn in rows]
    if not errors:
        raise DcError("no sweep to judge")
    return max(errors, key=abs)


def full_scale(rows):
    """Vdiff at MSB 64 minus Vdiff at MSB 0, signed, so an inverted output reads negative."""
    return (rows[-1][1] - rows[-1][2]) - (rows[0][1] - rows[0][2])


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m dsmeas.dc F0D0 F0D1 F1D0 F1D1 (wrdata files, the first with fine and dither low)",
              file=sys.stderr)
        return 2
    try:
        sweeps = [read_sweep(path) for path in arguments]
        error = common_mode_error(sweeps)
    except DcError as problem:
        print(f"dc: {problem}", file=sys.stderr)
        return 1
    print(f"cm_error_signed_mv = {error * 1e3:.3f}")
    print(f"cm_error_mv = {abs(error) * 1e3:.3f}")
    print(f"fs_vpp = {full_scale(sweeps[0]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
