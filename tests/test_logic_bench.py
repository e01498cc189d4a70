import os
import tempfile
import unittest

from benches import logic_bench

HZ_PER_COUNT = logic_bench.REFERENCE_HZ / logic_bench.PERIODS


def ladder(counts):
    """Frequencies whose ideal counts are the given ones."""
    return [count * HZ_PER_COUNT for count in counts]


def power_law(f32, power):
    return [f32 * ((68 + code) / 100) ** power for code in range(64)]


def table_text(rows=None, first="# generated from a power law by the test", header=logic_bench.HEADER):
    if rows is None:
        rows = [f"{process},{code},{frequency:.1f}"
                for process, f32 in (("tt", 32.6e6), ("ss", 28.3e6), ("ff", 38.3e6))
                for code, frequency in enumerate(power_law(f32, 0.84))]
    return "\n".join([first, header, *rows]) + "\n"


class Table(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "model_reference.csv")

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)
        return logic_bench.read_table(self.path)

    def test_three_processes_of_64_codes(self):
        tables = self.read(table_text())
        self.assertEqual(sorted(tables), ["ff", "ss", "tt"])
        self.assertEqual([len(table) for table in tables.values()], [64, 64, 64])
        self.assertAlmostEqual(tables["tt"][32], 32.6e6, delta=1)
        self.assertAlmostEqual(tables["ff"][0], 38.3e6 * 0.68 ** 0.84, delta=1)

    def test_committed_table_reads(self):
        tables = logic_bench.read_table(os.path.join(logic_bench.ROOT, logic_bench.REFERENCE_TABLE))
        for table in tables.values():
            self.assertTrue(all(b > a for a, b in zip(table, table[1:])))

    def test_missing_file_fails(self):
        with self.assertRaises(logic_bench.LogicError):
            logic_bench.read_table(self.path)

    def test_garbled_files_fail(self):
        rows = table_text().splitlines()[2:]
        garbled = [
            "",
            table_text(first="process,code,frequency_hz"),
            table_text(first="# written by hand"),
            table_text(header="process,code,freq"),
            table_text(rows=rows[:-1]),
            table_text(rows=rows + [rows[5]]),
            table_text(rows=rows[:7] + ["tt,7,fast"] + rows[8:]),
            table_text(rows=rows[:7] + ["tt,7"] + rows[8:]),
            table_text(rows=rows[:7] + ["sf,7,30e6"] + rows[8:]),
            table_text(rows=rows[:7] + ["tt,64,30e6"] + rows[8:]),
            table_text(rows=rows[:7] + ["tt,7,-30e6"] + rows[8:]),
            table_text(rows=rows[:7] + ["tt,7,nan"] + rows[8:]),
        ]
        for text in garbled:
            with self.subTest(text=text[:60]), self.assertRaises(logic_bench.LogicError):
                self.read(text)


class Nearest(unittest.TestCase):

    def test_ideal_count_of_32_mhz(self):
        self.assertAlmostEqual(logic_bench.ideal_count(32e6), 31250.0)
        self.assertAlmostEqual(logic_bench.ideal_count(16e6), 15625.0)

    def test_single_nearest_code(self):
        counts = [31250 + 100 * (code - 20) for code in range(64)]
        self.assertEqual(logic_bench.accepted_codes(ladder(counts)), {20})

    def test_unequal_distances_in_both_orders(self):
        counts = [31250 + 100 * (code - 20) for code in range(64)]
        counts[20], counts[21] = 31240, 31255
        self.assertEqual(logic_bench.accepted_codes(ladder(counts)), {21})
        counts[20], counts[21] = 31245, 31260
        self.assertEqual(logic_bench.accepted_codes(ladder(counts)), {20})
        counts[20], counts[21] = 31235, 31262
        self.assertEqual(logic_bench.accepted_codes(ladder(counts)), {21})

    def test_codes_within_two_counts_are_both_accepted(self):
        counts = [31250 + 100 * (code - 20) for code in range(64)]
        counts[19], counts[20] = 31249, 31251.5
        self.assertEqual(logic_bench.accepted_codes(ladder(counts)), {19, 20})
        counts[19], counts[20] = 31245, 31257
        self.assertEqual(logic_bench.accepted_codes(ladder(counts)), {19, 20})
        counts[19], counts[20] = 31245, 31257.5
        self.assertEqual(logic_bench.accepted_codes(ladder(counts)), {19})

    def test_target_outside_the_table_takes_an_end(self):
        fast = [31260 + 100 * code for code in range(64)]
        slow = [25000 + 10 * code for code in range(64)]
        self.assertEqual(logic_bench.accepted_codes(ladder(fast)), {0})
        self.assertEqual(logic_bench.accepted_codes(ladder(slow)), {63})


class Cases(unittest.TestCase):

    def setUp(self):
        self.tables = {"tt": power_law(32.643e6, 0.8433), "ss": power_law(28.34e6, 0.820),
                       "ff": power_law(38.26e6, 0.849)}
        self.cases = logic_bench.cases(self.tables)

    def test_enough_searches_and_the_plain_tables(self):
        self.assertGreaterEqual(len(self.cases), 40)
        for process in logic_bench.PROCESSES:
            self.assertIn((process, self.tables[process]), self.cases)

    def test_scaling_keeps_the_shape(self):
        for name, frequencies in self.cases:
            process = name.split()[0]
            ratios = [a / b for a, b in zip(frequencies, self.tables[process])]
            self.assertAlmostEqual(max(ratios) / min(ratios), 1.0, places=12, msg=name)

    def test_untrimmed_spread_covers_both_ends(self):
        nominal = [frequencies[32] for name, frequencies in self.cases if "untrimmed" in name]
        self.assertAlmostEqual(min(nominal), 20e6, delta=1)
        self.assertAlmostEqual(max(nominal), 56e6, delta=1)
        ends = [logic_bench.accepted_codes(frequencies) for name, frequencies in self.cases]
        self.assertIn({0}, ends)
        self.assertIn({63}, ends)
        self.assertGreater(sum(1 for codes in ends if not codes & {0, 63}), 15)

    def test_edge_cases_fall_between_the_end_codes(self):
        edges = [(name, logic_bench.accepted_codes(frequencies))
                 for name, frequencies in self.cases if "of the way" in name]
        self.assertEqual(len(edges), 12)
        for name, codes in edges:
            low = int(name.split("from code ")[1].split()[0])
            expected = {low} if "0.25 of" in name else {low + 1}
            self.assertEqual(codes, expected, name)


class SecondTable(unittest.TestCase):

    def test_target_a_quarter_step_above_an_odd_code(self):
        slow = power_law(28.34e6, 0.820)
        fast = power_law(38.26e6, 0.849)
        self.assertGreaterEqual(min(logic_bench.accepted_codes(slow)), 32)
        self.assertLess(max(logic_bench.accepted_codes(fast)), 32)
        for table, code in ((slow, 21), (fast, 41)):
            second = logic_bench.second_table(table)
            low, high = (logic_bench.ideal_count(second[c]) for c in (code, code + 1))
            self.assertAlmostEqual((31250 - low) / (high - low), 0.25, places=9)
            self.assertEqual(logic_bench.accepted_codes(second), {code})

    def test_committed_tables_end_apart(self):
        tables = logic_bench.read_table(os.path.join(logic_bench.ROOT, logic_bench.REFERENCE_TABLE))
        for process, table in tables.items():
            first = logic_bench.accepted_codes(table)
            second = logic_bench.accepted_codes(logic_bench.second_table(table))
            self.assertEqual(len(second), 1, process)
            self.assertGreaterEqual(min(abs(a - b) for a in first for b in second), 10, process)


class Judge(unittest.TestCase):

    def setUp(self):
        counts = [31250 + 100 * (code - 20) for code in range(64)]
        self.first = ladder(counts)
        self.second = ladder([count - 1000 for count in counts])
        self.figures = {"code": 20, "restart_code": 30, "held_code": 30, "pulse_code": 30,
                        "failures": 0, "reset_unknowns": 0}

    def test_clean_run_passes(self):
        self.assertEqual(logic_bench.judge("tt", self.first, self.figures, [], [], self.second), [])
        self.assertEqual(logic_bench.judge("tt", self.first, {"code": 20, "failures": 0}, [], []), [])

    def test_every_unknown_line_is_a_failure(self):
        unknowns = ["output at power-on reset (trim xxxxxx, done 0)",
                    "output under reset after done (trim 100000, done x)"]
        lines = logic_bench.judge("tt", self.first, self.figures, [], unknowns, self.second)
        self.assertEqual(len(lines), 2)
        self.assertTrue(all("unknown output" in line for line in lines))

    def test_failures_counted_but_not_described(self):
        figures = dict(self.figures, failures=3)
        lines = logic_bench.judge("tt", self.first, figures, ["done still high"], [], self.second)
        self.assertEqual(len(lines), 3)

    def test_sequence_codes_are_judged_on_the_second_table(self):
        for figure in logic_bench.SEQUENCE_FIGURES:
            with self.subTest(figure=figure):
                wrong = dict(self.figures, **{figure: 20})
                self.assertEqual(len(logic_bench.judge("tt", self.first, wrong, [], [], self.second)), 1)
                missing = dict(self.figures)
                del missing[figure]
                self.assertEqual(len(logic_bench.judge("tt", self.first, missing, [], [], self.second)), 1)
        swapped = dict(self.figures, code=30, restart_code=20, held_code=20, pulse_code=20)
        self.assertEqual(len(logic_bench.judge("tt", self.first, swapped, [], [], self.second)), 4)


class Output(unittest.TestCase):

    def test_figures_and_messages(self):
        figures, failures, unknowns = logic_bench.parse(
            "unknown: output at power-on reset (trim xxxxxx, done 0)\n"
            "failure: the search took 300 reference cycles, more than 240\n"
            "code = 30\nfailures = 1\nreset_unknowns = 6\n"
            "benches/logic_tb.sv:158: $finish called at 9963989257813 (1fs)\n")
        self.assertEqual(figures, {"code": 30, "failures": 1, "reset_unknowns": 6})
        self.assertEqual(len(failures), 1)
        self.assertEqual(len(unknowns), 1)

    def test_garbled_or_short_output_fails(self):
        for text in ("code = 30\nfailures = 0\n", "failures = 0\nreset_unknowns = 0\ncode = x\n",
                     "failures = 0\nreset_unknowns = 0\nsegmentation fault\n"):
            with self.subTest(text=text), self.assertRaises(logic_bench.LogicError):
                logic_bench.parse(text)


class Icarus(unittest.TestCase):

    def test_search_ends_on_the_nearest_code(self):
        counts = [31250 + 100 * (code - 20) for code in range(64)]
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(logic_bench.search(folder, ladder(counts)), 20)
            counts[20], counts[21] = 31150, 31310
            self.assertEqual(logic_bench.search(folder, ladder(counts)), 21)
            counts[20], counts[21] = 31190, 31350
            self.assertEqual(logic_bench.search(folder, ladder(counts)), 20)

    def test_sequences_end_on_the_second_table(self):
        table = power_law(38.26e6, 0.849)
        second = logic_bench.second_table(table)
        with tempfile.TemporaryDirectory() as folder:
            figures, failures, unknowns = logic_bench.run(folder, table, "sequences", second)
        self.assertEqual((failures, unknowns), ([], []))
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["reset_unknowns"], 0)
        self.assertEqual(logic_bench.judge("ff", table, figures, failures, unknowns, second), [])
        self.assertEqual([figures[name] for name in logic_bench.SEQUENCE_FIGURES], [41, 41, 41])
        self.assertNotEqual(figures["code"], 41)

    def test_bad_tables_fail_before_the_simulation(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic_bench.LogicError):
                logic_bench.search(folder, power_law(32e6, 0.84)[:63])
            with self.assertRaises(logic_bench.LogicError):
                logic_bench.search(folder, [0.0] + power_law(32e6, 0.84)[1:])
            with self.assertRaises(logic_bench.LogicError):
                logic_bench.run(folder, power_law(32e6, 0.84), second=power_law(32e6, 0.84)[:63])
            self.assertEqual(os.listdir(folder), [])


if __name__ == "__main__":
    unittest.main()
