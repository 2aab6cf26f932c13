"""Reading the VCD dump that ngspice's eprvcd writes of event (digital) nodes."""

from gorcdc import MeasurementError

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(MeasurementError):
    pass


def _timescale(text, where):
    number = text.replace(" ", "")
    digits = number.rstrip("munpfs")
    unit = number[len(digits):]
    if digits not in ("1", "10", "100") or unit not in UNITS:
        raise VcdError(f"{where}: timescale {text!r} is not one of 1, 10 or 100 s to fs")
    return int(digits) * UNITS[unit]


def read_vcd(path):
    """Changes of every scalar signal, as {name: [(time in s, '0' '1' 'x' or 'z'), ...]}.

    Every line must be understood: a header command, a time stamp that does not go
    back, or a scalar change of a declared signal. A file that does not end in a
    newline is taken as cut short.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise VcdError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise VcdError(f"{path}: cannot be read ({error})") from None
    if not text.endswith("\n"):
        raise VcdError(f"{path}: last line has no newline, file is truncated")

    ids, changes, scale, now, body = {}, {}, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue

        # header
        if not body:
            if fields[0] in ("$date", "$version", "$comment", "$scope", "$upscope"):
                if fields[-1] != "$end":
                    raise VcdError(f"{where}: {fields[0]} does not end on its line")
            elif fields[0] == "$timescale" and fields[-1] == "$end":
                scale = _timescale(" ".join(fields[1:-1]), where)
            elif fields[0] == "$var" and len(fields) == 6 and fields[-1] == "$end":
                if fields[2] != "1":
                    raise VcdError(f"{where}: {fields[4]} is {fields[2]} bits wide, only scalars are read")
                ids[fields[3]] = fields[4]
                changes[fields[4]] = []
            elif fields[:2] == ["$enddefinitions", "$end"]:
                if scale is None or not ids:
                    raise VcdError(f"{where}: definitions end without a timescale or a signal")
                body = True
            else:
                raise VcdError(f"{where}: unparsed header line {line.strip()!r}")
            continue

        # body
        if fields[0] in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                stamp = int(line[1:]) * scale
            except ValueError:
                raise VcdError(f"{where}: bad time stamp {line.strip()!r}") from None
            if now is not None and stamp < now:
                raise VcdError(f"{where}: time goes back to {stamp:.6g} s")
            now = stamp
        elif line[0] in "01xzXZ" and line[1:].strip() in ids:
            changes[ids[line[1:].strip()]].append((now or 0.0, line[0].lower()))
        else:
            raise VcdError(f"{where}: unparsed line {line.strip()!r}")
    if not body:
        raise VcdError(f"{path}: no $enddefinitions, the header is cut short")
    return changes
