"""analysis.rx_noise_post: the load's and the next stage's noise summed by instance path, the
sinks' share left out, and broken plots failing."""

import math
import tempfile
import unittest
from pathlib import Path

from test_nf_post import raw_text
from analysis import rx_noise_post
from analysis.nf_post import read_raw
from analysis.waves import MeasureError

# output noise densities, V/sqrt(Hz): load 12 and 9 (two devices), next stage 4, sinks 8, bias 1
DEVICES = {"onoise_sg13_lv_pmos.xload.xlb_ip": 12e-9, "onoise_sg13_lv_pmos.xload.xcqp": 9e-9,
           "onoise_rppd.xrn_i": 4e-9, "onoise_sg13_lv_nmos.xms_ip": 8e-9, "onoise_sg13_lv_nmos.xbias.xmn3": 1e-9}


def plot(devices=DEVICES, total=None):
    power = sum(v**2 for v in devices.values())
    pairs = [("frequency", 2e6), ("onoise_spectrum", math.sqrt(power) if total is None else total),
             ("inoise_spectrum", 1e-6)] + list(devices.items())
    return pairs


class Figures(unittest.TestCase):
    def test_known_answer(self):
        figures = rx_noise_post.measure(plot())
        self.assertAlmostEqual(figures["load_noise_nv"], math.sqrt(12**2 + 9**2 + 4**2), places=6)
        self.assertAlmostEqual(figures["sink_share_pct"], 100 * 64 / (144 + 81 + 16 + 64 + 1), places=6)

    def test_sinks_left_out_whatever_their_size(self):
        bigger = dict(DEVICES, **{"onoise_sg13_lv_nmos.xms_ip": 30e-9})
        self.assertAlmostEqual(rx_noise_post.measure(plot(bigger))["load_noise_nv"],
                               rx_noise_post.measure(plot())["load_noise_nv"], places=9)

    def test_device_outside_every_group_fails(self):
        with self.assertRaisesRegex(MeasureError, "lies in no group"):
            rx_noise_post.measure(plot(dict(DEVICES, onoise_stray=1e-9)))

    def test_empty_group_fails(self):
        without = {k: v for k, v in DEVICES.items() if "xrn_" not in k}
        with self.assertRaisesRegex(MeasureError, "next"):
            rx_noise_post.measure(plot(without))

    def test_sum_disagrees_fails(self):
        with self.assertRaisesRegex(MeasureError, "adds to"):
            rx_noise_post.measure(plot(total=10e-9))

    def test_raw_round_trip_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rx_noise.raw"
            path.write_text(raw_text(plot()))
            self.assertAlmostEqual(rx_noise_post.measure(read_raw(path))["load_noise_nv"], math.sqrt(241), places=6)
            path.write_text(raw_text(plot()).replace("Values:", "Valuez:"))
            with self.assertRaises(MeasureError):
                read_raw(path)


if __name__ == "__main__":
    unittest.main()
