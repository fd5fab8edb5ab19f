"""Noise figure at 2.44 GHz from ngspice's input-referred noise."""
import numpy as np

from .common import ExtractError, Parser, data_path, run
from .wrdata import read_wrdata

K_B = 1.380649e-23   # J/K
T0 = 290.0           # K, standard noise temperature of the source
F0 = 2.44e9
F_TOL = 1e3


def noise_factor(inoise, rs=50.0):
    """F = 1 + inoise^2 / (4 k T0 Rs), inoise in V/sqrt(Hz) referred to the source voltage."""
    return 1.0 + np.asarray(inoise, float) ** 2 / (4.0 * K_B * T0 * rs)


def nf_db(f, inoise, rs=50.0, f0=F0):
    """10 log10 F at F0; F0 must be a point of the run (within 1 kHz).

    The bench runs `.noise v(out) vsrc lin 1 2.44g 2.44g` with the 50 ohm source
    resistor and the load both noiseless (noisy=0), then in the noise plot
    `set wr_singlescale`, `set wr_vecnames`, `wrdata noise.dat inoise_spectrum onoise_spectrum`:

         frequency       inoise_spectrum onoise_spectrum
         2.44000000e+09  1.57185307e-09  3.93896347e-10

    inoise_spectrum is the noise added by the circuit, referred to the source voltage
    (V/sqrt(Hz)). The source's own noise is taken at the standard 290 K, not at the
    simulation temperature, so F = 1 + inoise^2 / (4 k 290 K Rs).
    """
    f, inoise = np.asarray(f, float), np.asarray(inoise)
    if np.iscomplexobj(inoise):
        raise ExtractError("inoise_spectrum is complex: not a noise plot")
    near = np.nonzero(np.abs(f - f0) <= F_TOL)[0]
    if near.size == 0:
        raise ExtractError(f"no point at {f0 / 1e9:g} GHz in the noise run")
    if rs <= 0:
        raise ExtractError(f"source resistance {rs} ohm is not positive")
    return float(10.0 * np.log10(noise_factor(inoise[near[0]], rs)))


def main(argv=None):
    def body(argv):
        ap = Parser(prog="python3 -m tabwakelna.noise", description=__doc__.splitlines()[0])
        ap.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/noise.dat)")
        ap.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm (default 50)")
        ap.add_argument("--prefix", default="", help="put before the figure's name (a second run)")
        args = ap.parse_args(argv)
        cols = read_wrdata(data_path(args.file, "noise.dat"), ("frequency", "inoise_spectrum"))
        return {args.prefix + "nf_db": nf_db(cols["frequency"], cols["inoise_spectrum"], args.rs)}
    return run(body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
