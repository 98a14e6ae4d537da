"""Command line: prints `name = number` lines for the sign-off scripts."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from rodeye import loop, phase, response, waves


def _real(data, name, path):
    values = waves.column(data, name, path)
    if np.iscomplexobj(values):
        raise waves.WaveFileError(f"{path}: column {name!r} is complex, "
                                  "expected a transient vector")
    return values


def run_phase(args):
    data = waves.read_wrdata(args.file)
    result = phase.phase_difference(waves.scale(data),
                                    _real(data, args.a, args.file),
                                    _real(data, args.b, args.file),
                                    args.freq, drop_cycles=args.drop)
    return [("phase_deg", result.phase_deg)]


def _identifier(name, option):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ValueError(f"{option} {name!r} is not a plain identifier")
    return name


def run_corner(args):
    data = waves.read_wrdata(args.file)
    node = waves.column(data, args.node, args.file)
    return [(f"{_identifier(args.name, '--name')}_hz",
             response.lower_3db(waves.scale(data), node, args.ref))]


def run_f3db(args):
    data = waves.read_wrdata(args.file)
    node = waves.column(data, args.node, args.file)
    return [(f"{_identifier(args.name, '--name')}_hz",
             response.upper_3db(waves.scale(data), node, args.ref))]


def _probe_current(data, source, path):
    for name in (f"i({source})", f"{source}#branch", source):
        if name.lower() in data:
            return data[name.lower()]
    return waves.column(data, f"i({source})", path)


def _tian_loop(voltage_file, current_file, x, probe):
    voltage_run = waves.read_wrdata(voltage_file)
    current_run = waves.read_wrdata(current_file)
    frequency = waves.scale(voltage_run)
    if not np.array_equal(frequency, waves.scale(current_run)):
        raise ValueError(f"{voltage_file} and {current_file} have different "
                         "frequencies")
    return frequency, loop.tian_loop_gain(
        waves.column(voltage_run, x, voltage_file),
        _probe_current(current_run, probe, current_file))


def run_margin(args):
    name = _identifier(args.name, "--name")
    if (args.file is None) == (args.tian is None):
        raise ValueError("give either FILE with --loop, or --tian VFILE IFILE")
    if args.label and len(args.label) != len(args.tian or [None]):
        raise ValueError(f"{len(args.label)} labels for "
                         f"{len(args.tian or [None])} loops")

    # loops
    if args.file is not None:
        data = waves.read_wrdata(args.file)
        loops = [(waves.scale(data), waves.column(data, args.loop, args.file))]
        sources = [Path(args.file).name]
    else:
        loops = [_tian_loop(voltage_file, current_file, args.x, args.probe)
                 for voltage_file, current_file in args.tian]
        sources = [Path(voltage_file).name for voltage_file, _ in args.tian]
    labels = args.label or sources

    # margin and in-band gain of each
    lines, margins, gains, open_loops = [], [], [], []
    for label, (frequency, loop_gain) in zip(labels, loops):
        words = []
        if args.band is not None:
            gains.append(loop.gain_at(frequency, loop_gain, args.band))
            words.append(f"loop gain {gains[-1]:.3g} at {args.band:g} Hz")
        if gains and gains[-1] <= 1:
            words.append("so no crossover")
            open_loops.append(label)
        else:
            try:
                margin = loop.phase_margin(frequency, loop_gain, args.band)
            except loop.NoCrossover as reason:
                words.append(f"no crossover, since {reason}")
                open_loops.append(label)
            else:
                margins.append(margin)
                words.append(f"crossover {margin.crossover_hz:.4g} Hz, phase "
                             f"margin {margin.phase_margin_deg:.4g} deg")
        lines.append(f"{name} at {label}: " + ", ".join(words))

    # A margin for only some loops would let the row pass on those, so a loop
    # without a crossover withholds all of them.
    if open_loops:
        lines.append(f"{name} margins not printed, since the loop has no "
                     f"crossover at {', '.join(map(str, open_loops))}")
    else:
        for margin in margins:
            lines += [(f"{name}_pm_deg", margin.phase_margin_deg),
                      (f"{name}_fc_hz", margin.crossover_hz)]
    if gains:
        lines.append((f"{name}_gain", min(gains)))
    return lines


def parser():
    main = argparse.ArgumentParser(prog="python3 -m rodeye")
    commands = main.add_subparsers(dest="command", required=True)

    command = commands.add_parser("phase", help="phase of B behind A")
    command.add_argument("file")
    command.add_argument("--freq", type=float, required=True,
                         help="grating frequency in Hz")
    command.add_argument("--a", required=True, help="vector of pixel A")
    command.add_argument("--b", required=True, help="vector of pixel B")
    command.add_argument("--drop", type=float, default=1.0,
                         help="cycles dropped at the start (default 1)")
    command.set_defaults(run=run_phase)

    for name, run, text in (("corner", run_corner, "lower -3 dB corner"),
                            ("f3db", run_f3db, "upper -3 dB frequency")):
        command = commands.add_parser(name, help=text)
        command.add_argument("file")
        command.add_argument("--node", required=True)
        command.add_argument("--ref", type=float, required=True,
                             help="mid-band reference frequency in Hz")
        command.add_argument("--name", default=name,
                             help=f"printed as NAME_hz (default {name})")
        command.set_defaults(run=run)

    command = commands.add_parser("margin", help="phase margin of a loop")
    command.add_argument("file", nargs="?",
                         help="AC table holding the loop gain T")
    command.add_argument("--loop", default="t",
                         help="complex vector of T in FILE (default t)")
    command.add_argument("--tian", nargs=2, metavar=("VFILE", "IFILE"),
                         action="append",
                         help="tables of the voltage and current injection, "
                         "once for each loop")
    command.add_argument("--label", action="append",
                         help="name of each loop in the report, in the order "
                         "of --tian (default the file's name)")
    command.add_argument("--band", type=float,
                         help="frequency in Hz in the loop's flat band: print "
                         "the lowest |T| there as NAME_gain, and seek the "
                         "crossover above it")
    command.add_argument("--x", default="x",
                         help="driving side node of the probe (default x)")
    command.add_argument("--probe", default="vi",
                         help="probe voltage source (default vi)")
    command.add_argument("--name", default="loop",
                         help="prefix of the printed names (default loop)")
    command.set_defaults(run=run_margin)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        lines = args.run(args)
        for line in lines:
            if not isinstance(line, str) and not np.isfinite(line[1]):
                raise ValueError(f"{line[0]} is not finite")
    except (OSError, ValueError) as error:
        print(f"rodeye: error: {error}", file=sys.stderr)
        return 1

    # figures as name = value, and plain lines as they are
    for line in lines:
        print(line if isinstance(line, str) else f"{line[0]} = {line[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
