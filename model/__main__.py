"""Loop bandwidth and phase margin"""

import argparse
import sys

from model.response import loop_response


def arguments(argv):
    """Parse the loop's values; argparse exits with a message on a missing or unreadable one."""
    parser = argparse.ArgumentParser(
        prog="python3 -m model",
        description="Print the closed-loop -3 dB bandwidth and the phase margin of the charge-pump loop.")
    parser.add_argument("--icp", type=float, required=True, help="pump current (A)")
    parser.add_argument("--r", type=float, required=True, help="zero resistor (Ohm)")
    parser.add_argument("--c1", type=float, required=True, help="series capacitor (F)")
    parser.add_argument("--c2", type=float, required=True, help="ripple capacitor (F), 0 for none")
    parser.add_argument("--kvco", type=float, required=True, help="ring gain at the lock point (Hz/V), either sign")
    parser.add_argument("--divide", type=float, required=True, help="feedback divide ratio N")
    parser.add_argument("--reference", type=float, required=True, help="reference frequency (Hz)")
    parser.add_argument("--charge-gain", type=float, default=1.0,
                        help="PFD and pump charge slope near lock over I_cp (default 1.0; 1.34 at typical)")
    parser.add_argument("--lag", type=float, default=0.0,
                        help="time constant of the ring's frequency behind vctl (s), from the replica bias "
                             "(default 0, no lag)")
    parser.add_argument("--direct-share", type=float, default=0.0,
                        help="share of the ring's response to vctl that comes at once, the rest following "
                             "with the lag (default 0)")
    return parser, parser.parse_args(joined(sys.argv[1:] if argv is None else argv))


def joined(argv):
    """Attach a value in exponent form that starts with a minus sign to its option.

    argparse takes "-1.13e9" for an option name, so "--kvco -1.13e9" would be refused.
    """
    result = []
    for word in argv:
        if result and result[-1].startswith("--") and "=" not in result[-1] and word.startswith("-"):
            try:
                float(word)
            except ValueError:
                pass
            else:
                result[-1] = f"{result[-1]}={word}"
                continue
        result.append(word)
    return result


def main(argv=None):
    parser, values = arguments(argv)

    # check the values and build the response
    print("model: checking the loop's values", flush=True)
    try:
        response = loop_response(values.icp, values.r, values.c1, values.c2, values.kvco, values.divide,
                                 values.reference, values.charge_gain, values.lag,
                                 values.direct_share)
    except ValueError as error:
        parser.error(str(error))
    print(f"model: I_cp {values.icp * 1e6:g} uA times {values.charge_gain:g}, R {values.r / 1e3:g} kOhm, "
          f"C1 {values.c1 * 1e12:g} pF, C2 {values.c2 * 1e12:g} pF", flush=True)
    print(f"model: K_vco {values.kvco / 1e9:g} GHz/V, N = {values.divide:g}, "
          f"reference {values.reference / 1e6:g} MHz, lag {values.lag * 1e9:g} ns "
          f"with {values.direct_share:g} of the response at once", flush=True)

    # find the crossings
    print("model: finding the open-loop unity-gain frequency and the closed-loop -3 dB point", flush=True)
    try:
        unity = response.unity_gain_hz
        margin = response.phase_margin_deg
        bandwidth = response.bandwidth_hz
    except ValueError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print(f"unity_gain_mhz = {unity / 1e6:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
