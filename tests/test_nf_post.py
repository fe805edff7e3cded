"""Tests of analysis.nf_post: a noise plot with a known answer, and broken inputs."""

import math
import tempfile
import unittest
from pathlib import Path

import conftest  # noqa: F401  (the project's root on sys.path)
from analysis import nf_post
from analysis.waves import MeasureError

K_B = 1.380649e-23
GAIN = 3.0  # output volts per volt of the port's EMF


def plot(overrides=None, temp_k=300.15, drop=(), extra=()):
    """(name, value) pairs of a noise plot whose devices' powers are set in units of N_ref.

    The port resistor at temp_k gives N_ref * temp_k / 290; the others are listed below."""
    reference = 4 * K_B * 290 * 50 * GAIN ** 2
    units = {"rs": temp_k / 290, "n.xrx.xload.xlb_ip.nsg13_lv_pmos": 6.0, "n.xri.nr1": 0.5,
             "n.xrx.xcore.xlna.xm2.nsg13_lv_nmos": 1.0, "r.xrx.xlm.r1": 0.25, "r.xrx.xmn.xcm.r1": 0.01,
             "n.xrx.xbias.xmn1.nsg13_lv_nmos": 0.02, "rlo0": 0.001}
    units.update(overrides or {})
    pairs = [("frequency", 2.44e9)]
    total = 0.0
    for name, unit in units.items():
        if name in drop:
            continue
        density = math.sqrt(unit * reference)
        total += unit * reference
        pairs.append((f"onoise_{name}", density))
        pairs.append((f"onoise_{name}_thermal noise", density / 2))
    pairs += list(extra)
    pairs.append(("onoise_spectrum", math.sqrt(total)))
    pairs.append(("inoise_spectrum", math.sqrt(total) / GAIN))
    return pairs


def raw_text(pairs, points=1, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(pairs)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(pairs)]
    lines.append("Values:")
    lines.append(f" 0\t{pairs[0][1]:.15e}")
    lines += [f"\t{value:.15e}" for _, value in pairs[1:]]
    return "\n".join(lines) + "\n"


class KnownAnswer(unittest.TestCase):
    def test_figures(self):
        figures = nf_post.measure(plot(), 300.15)
        lna = 1.0 + 0.25 + 0.01 + 0.02 + 0.001          # core, coil, match, bias, lo
        self.assertAlmostEqual(figures["nf_db"], 10 * math.log10(1 + lna), places=9)
        rx = lna + 6.0 + 0.5                            # the load and the next stage too
        self.assertAlmostEqual(figures["nf_rx_db"], 10 * math.log10(1 + rx), places=9)
        self.assertAlmostEqual(figures["rs_temp_k"], 300.15, places=6)
        total = lna + 6.5 + 300.15 / 290
        self.assertAlmostEqual(figures["share_load_pct"], 100 * 6.0 / total, places=6)
        self.assertAlmostEqual(figures["share_core_pct"], 100 * 1.0 / total, places=6)

    def test_load_noise_changes_only_the_receiver_figure(self):
        low, high = nf_post.measure(plot(), 300.15), nf_post.measure(plot({"n.xrx.xload.xlb_ip.nsg13_lv_pmos": 12.0}), 300.15)
        self.assertAlmostEqual(low["nf_db"], high["nf_db"], places=9)
        self.assertGreater(high["nf_rx_db"], low["nf_rx_db"] + 1)

    def test_core_noise_doubles(self):
        base = nf_post.measure(plot(), 300.15)
        more = nf_post.measure(plot({"n.xrx.xcore.xlna.xm2.nsg13_lv_nmos": 2.0}), 300.15)
        self.assertAlmostEqual(10 ** (more["nf_db"] / 10) - 10 ** (base["nf_db"] / 10), 1.0, places=9)

    def test_raw_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nf_noise.raw"
            path.write_text(raw_text(plot()))
            self.assertAlmostEqual(nf_post.measure(nf_post.read_raw(path), 300.15)["rs_temp_k"], 300.15, places=6)


class BrokenInput(unittest.TestCase):
    def test_missing_group(self):
        with self.assertRaisesRegex(MeasureError, "next"):
            nf_post.measure(plot(drop=("n.xri.nr1",)), 300.15)

    def test_device_outside_every_group(self):
        with self.assertRaisesRegex(MeasureError, "no group"):
            nf_post.measure(plot({"n.xstray.nr1": 0.1}), 300.15)

    def test_sum_disagrees(self):
        pairs = [(name, value * 1.1 if name == "onoise_spectrum" else value) for name, value in plot()]
        with self.assertRaisesRegex(MeasureError, "adds to"):
            nf_post.measure(pairs, 300.15)

    def test_wrong_temperature(self):
        with self.assertRaisesRegex(MeasureError, "not the run's"):
            nf_post.measure(plot(), 273.15)

    def test_total_twice(self):
        with self.assertRaisesRegex(MeasureError, "appears twice"):
            nf_post.measure(plot(extra=[("onoise_r.xrx.xlm.r1", 1e-9)]), 300.15)

    def test_spectrum_missing(self):
        pairs = [pair for pair in plot() if pair[0] != "inoise_spectrum"]
        with self.assertRaisesRegex(MeasureError, "inoise_spectrum"):
            nf_post.measure(pairs, 300.15)

    def test_raw_files(self):
        good = raw_text(plot())
        cases = {
            "no_file": None,
            "two_points": raw_text(plot(), points=2),
            "complex": raw_text(plot(), flags="complex"),
            "short": good[:good.rindex("\t")],
            "garbled": good.replace("\t3\t", "\tx\t", 1),
            "not_a_number": good[:good.rindex("\t") + 1] + "abc\n",
            "no_variables": good.replace("Variables:", "Names:"),
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                path = Path(folder) / f"{name}.raw"
                if text is not None:
                    path.write_text(text)
                with self.subTest(name), self.assertRaises(MeasureError):
                    nf_post.read_raw(path)


if __name__ == "__main__":
    unittest.main()
