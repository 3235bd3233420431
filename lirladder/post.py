"""Post script of the dc sweeps: the peak INL and DNL with the drawn ladder's wire share added code by code,
the output's zero-code, offset, gain and full-scale errors, the placement's response to gradients and the
sweep's gmin fallbacks."""

import argparse
import dataclasses
import sys

import numpy as np

from lirladder import dcerrors, fallbacks, placement, wires
from lirladder.linearity import FIRST, LAST, SweepError, linearity, read_transfer


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the peak endpoint-fit INL and DNL of a 1024-code transfer.")
    parser.add_argument("transfer", help="wrdata file of the dc sweep")
    parser.add_argument("--output", default="v(vout)", help="vector judged as the DAC's output")
    parser.add_argument("--ladder", help="vector of the ladder's own output, printed beside it")
    parser.add_argument("--code", default="v(code)", help="vector that holds the code of each point")
    parser.add_argument("--bottom", type=int, help="also print the peak INL of the output from code 32 to this code")
    parser.add_argument("--wires", help="wire table of the drawn ladder, whose share is added to the INL and DNL")
    parser.add_argument("--process", help="process corner of the wire share, by default SIGNOFF_PROCESS")
    parser.add_argument("--placement", help="placement of the drawn ladder's units, whose response to gradients is printed")
    parser.add_argument("--log", help="ngspice log of the sweep, whose gmin fallbacks are printed")
    parser.add_argument("--errors", action="store_true",
                        help="also print the output's zero-code, offset, gain and full-scale errors")
    parser.add_argument("--gain", help="the output's gain for --errors, by default SIGNOFF_GAIN")
    parser.add_argument("--vref", help="the reference voltage for --errors, by default SIGNOFF_VREF")
    args = parser.parse_args(argv)

    try:
        output = read_transfer(args.transfer, args.output, args.code)
        judged = [("", output)]
        if args.ladder:
            judged.append(("_ladder", read_transfer(args.transfer, args.ladder, args.code)))
        results = [(suffix, linearity(volts)) for suffix, volts in judged]
        share = wires.share_at(args.wires, wires.process_of(args.process)) if args.wires else None
        gradients = placement.figures(args.placement) if args.placement else {}
        fallback_count = fallbacks.count(args.log) if args.log else None
        errors = None
        if args.errors:
            gain = dcerrors.condition("gain", args.gain, "SIGNOFF_GAIN")
            vref = dcerrors.condition("reference voltage", args.vref, "SIGNOFF_VREF")
            errors = dcerrors.dc_errors(output, gain, vref)
    except (SweepError, wires.WireError, placement.PlacementError, fallbacks.LogError,
            dcerrors.ConditionError) as error:
        print(f"dc post: {error}", file=sys.stderr)
        return 1
    if args.bottom is not None and not FIRST < args.bottom <= LAST:
        print(f"dc post: --bottom takes a code from {FIRST + 1} to {LAST}", file=sys.stderr)
        return 1
    if share is not None:
        results = [(suffix, dataclasses.replace(result, inl=result.inl + share.inl, dnl=result.dnl + share.dnl))
                   for suffix, result in results]

    for suffix, result in results:
        (inl, inl_code), (dnl, dnl_code) = result.peak_inl, result.peak_dnl
        print(f"inl{suffix}_lsb = {inl:.6g}")
        print(f"inl{suffix}_code = {inl_code}")
        print(f"dnl{suffix}_lsb = {dnl:.6g}")
        print(f"dnl{suffix}_code = {dnl_code}")
    if errors is not None:
        for name, value in errors.figures().items():
            print(f"{name} = {value:.6g}")
    if args.bottom is not None:
        bottom = results[0][1].inl[:args.bottom - FIRST + 1]
        print(f"inl_bottom_lsb = {float(np.max(np.abs(bottom))):.6g}")
    if share is not None:
        for name, value in share.peaks.items():
            print(f"wire_{name}_lsb = {value:.6g}")
    for name, value in gradients.items():
        print(f"{name} = {value:.6g}")
    if fallback_count is not None:
        print(f"gmin_fallbacks = {fallback_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
