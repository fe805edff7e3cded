"""analysis.waves: reading wrdata files (good and garbled) and exact window means."""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import CASES, simulator_times, write_wrdata
from analysis.waves import MeasureError, integral_at, moving_average, read_wrdata, window_mean


class ReadGood(unittest.TestCase):
    def test_three_rows(self):
        waves = read_wrdata(CASES / "good_three_rows.dat")
        self.assertEqual(waves.names, ["time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vsup)"])
        self.assertEqual(waves.data.shape, (3, 6))
        np.testing.assert_allclose(waves.scale, [0, 1e-11, 2e-11])
        np.testing.assert_allclose(waves.column("v(out_in)"), [0.6, 0.5999, 0.5998])

    def test_names_in_any_case_and_branch_spelling(self):
        waves = read_wrdata(CASES / "good_three_rows.dat")
        np.testing.assert_array_equal(waves.column("I(VSUP)"), waves.column("vsup#branch"))
        with self.assertRaisesRegex(MeasureError, "no vector 'v\\(out_x\\)'"):
            waves.column("v(out_x)")

    def test_round_trip_with_blank_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_wrdata(Path(folder) / "a.dat", ["time", "v(a)"], [[0, 1e-9, 2e-9], [1.0, -2.5, 3e-6]])
            path.write_text(path.read_text() + "\n\n")
            waves = read_wrdata(path)
            np.testing.assert_allclose(waves.column("v(a)"), [1.0, -2.5, 3e-6])


class ReadGarbled(unittest.TestCase):
    """Each of these must fail loudly, with the reason in the message."""

    def check(self, case, pattern):
        with self.assertRaisesRegex(MeasureError, pattern):
            read_wrdata(CASES / case)

    def test_missing_file(self):
        self.check("no_such_file.dat", "no such file")

    def test_empty_file(self):
        self.check("empty.dat", "empty")

    def test_header_only(self):
        self.check("header_only.dat", "0 data rows")

    def test_no_header(self):
        self.check("no_header.dat", "not vector names")

    def test_scale_not_first(self):
        self.check("scale_not_first.dat", "not time or frequency")

    def test_row_with_a_value_missing(self):
        self.check("garbled_row.dat", r"garbled_row.dat:3: the row has 5 values, the header 6")

    def test_non_number(self):
        self.check("not_a_number.dat", r"not_a_number.dat:3: a value is not a number")

    def test_nan(self):
        self.check("nan_value.dat", r"nan_value.dat:3: a value is NaN or infinite")

    def test_time_backwards(self):
        self.check("time_backwards.dat", "does not increase from data row 2 to 3")

    def test_repeated_time(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_wrdata(Path(folder) / "a.dat", ["time", "v(a)"], [[0, 1e-9, 1e-9], [1.0, 2.0, 3.0]])
            with self.assertRaisesRegex(MeasureError, "does not increase"):
                read_wrdata(path)

    def test_header_with_no_names(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.dat"
            path.write_text("   \n\t\n")
            with self.assertRaisesRegex(MeasureError, "empty"):
                read_wrdata(path)


class Means(unittest.TestCase):
    def test_window_mean_of_a_line_is_exact(self):
        t = simulator_times(100e-9, 1e-12, 2e-9)
        y = 3.0 + 2e7 * t
        # mean of 3 + 2e7 t over 10..70 ns is the value at 40 ns
        self.assertAlmostEqual(window_mean(t, y, 10e-9, 70e-9), 3.0 + 2e7 * 40e-9, places=12)

    def test_window_mean_weighs_by_time_not_by_samples(self):
        # 1 V for 90 ns sampled twice, 0 V for 10 ns sampled a thousand times: the mean is near 0.9
        t = np.concatenate(([0.0, 90e-9], np.linspace(90.001e-9, 100e-9, 1000)))
        y = np.concatenate(([1.0, 1.0], np.zeros(1000)))
        self.assertAlmostEqual(window_mean(t, y, 0, 100e-9), 0.90, delta=1e-4)

    def test_window_outside_the_data_fails(self):
        t = np.linspace(0, 100e-9, 11)
        with self.assertRaisesRegex(MeasureError, "not covered"):
            window_mean(t, t, 50e-9, 101e-9)

    def test_integral_of_piecewise_linear(self):
        t, y = np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, 0.0])
        np.testing.assert_allclose(integral_at(t, y, [0.5, 1.0, 2.0, 3.0]), [0.25, 1.0, 2.5, 3.0])

    def test_moving_average_cancels_whole_periods(self):
        period = 1 / 2.44e9
        t = simulator_times(50e-9, 2e-12, 20e-12)
        y = 0.7 + 0.3 * np.sin(2 * np.pi * 2.44e9 * t + 0.4)
        grid, mean = moving_average(t, y, 4 * period)
        self.assertLess(np.max(np.abs(mean - 0.7)), 2e-3)
        self.assertAlmostEqual(grid[0], t[0] + 2 * period, places=15)


if __name__ == "__main__":
    unittest.main()
