import os
import tempfile
import unittest

from benches import logic_bench, measure, model_reference


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("code,frequency_hz\n" + "".join(f"{code},{value}\n" for code, value in rows))


class Reference(unittest.TestCase):

    def test_gathered_file_reads_back_in_the_logic_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            for number, corner in enumerate(model_reference.PROCESSES):
                run = os.path.join(folder, corner, "spec", "model_table", "point")
                os.makedirs(run)
                write_table(os.path.join(run, "model_table.csv"),
                            [(code, 20e6 + number * 1e6 + code * 3e5) for code in range(64)])
            output = os.path.join(folder, "reference.csv")
            model_reference.write(output, model_reference.gather(folder))
            tables = logic_bench.read_table(output)
        self.assertAlmostEqual(tables["tt"][0], 20e6)
        self.assertAlmostEqual(tables["ss"][63], 21e6 + 63 * 3e5)
        self.assertAlmostEqual(tables["ff"][10], 22e6 + 10 * 3e5)

    def test_missing_code_garbled_value_or_missing_run_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_table.csv")
            write_table(path, [(code, 3e7) for code in range(63)])
            with self.assertRaises(measure.MeasureError):
                model_reference.read_table(path)
            write_table(path, [(code, "fast" if code == 5 else 3e7) for code in range(64)])
            with self.assertRaises(measure.MeasureError):
                model_reference.read_table(path)
            write_table(path, [(code, 3e7) for code in range(64)] + [(5, 3e7)])
            with self.assertRaises(measure.MeasureError):
                model_reference.read_table(path)
            with self.assertRaises(measure.MeasureError):
                model_reference.gather(folder)


if __name__ == "__main__":
    unittest.main()
