import unittest

from dsmeas import model

import casefiles


def sums_of(transitions, gain=64 * 1.43, offset=20000.0):
    """Sums that a perfect search would give for the transitions (in LSB), one a k."""
    return {k: [offset + gain * value] for k, value in transitions.items()}


class EstimateTest(unittest.TestCase):
    def test_bow_known_answer(self):
        # INL 0.8 LSB at k = 512, and a gain and offset that the endpoint fit must remove
        transitions = {k: 3.0 + 1.02 * k + 0.8 * (1 - ((k - 512) / 511.0) ** 2) for k in range(1, 1024)}
        estimate = model.estimate_inl(sums_of(transitions))
        self.assertAlmostEqual(estimate[512], 0.8 / 1.02, places=6)
        self.assertAlmostEqual(estimate[1], 0.0, places=9)
        self.assertAlmostEqual(estimate[1023], 0.0, places=9)

    def test_endpoints_by_their_means(self):
        transitions = {k: float(k) for k in range(1, 1024)}
        sums = sums_of(transitions, gain=1.0, offset=0.0)
        sums[1] = [0.0, 2.0]
        sums[1023] = [1022.0, 1024.0]
        self.assertAlmostEqual(model.estimate_inl(sums)[512], 0.0, places=9)
        sums[1] = [0.0, 4.0]
        self.assertLess(model.estimate_inl(sums)[512], -0.5)

    def test_missing_and_reversed_fail(self):
        transitions = {k: float(k) for k in range(1, 1024)}
        sums = sums_of(transitions)
        del sums[300]
        with self.assertRaises(model.ModelError):
            model.estimate_inl(sums)
        reversed_sums = {k: [-value[0]] for k, value in sums_of(transitions).items()}
        with self.assertRaises(model.ModelError):
            model.estimate_inl(reversed_sums)


class TruthTest(unittest.TestCase):
    def test_gain_error_is_no_inl(self):
        self.assertAlmostEqual(model.true_inl([(0, 0.0), (1023, 2.0)])[700], 0.0, places=9)

    def test_missing_code(self):
        truth = model.true_inl([(0, 0.0), (700, 0.5), (701, -0.5), (1023, 0.0)])
        self.assertAlmostEqual(truth[700], 0.5 - 0.0, delta=0.01)
        self.assertAlmostEqual(truth[701] - truth[700], -1.0, places=6)


class WorstTest(unittest.TestCase):
    def test_sign_and_order(self):
        truth = {1: 0.0, 2: 0.0, 3: 0.0}
        for estimate, expected in (({1: 0.1, 2: -0.3, 3: 0.2}, (-0.3, 2)), ({1: 0.3, 2: -0.2, 3: 0.1}, (0.3, 1))):
            error, k = model.worst_error(estimate, truth)
            self.assertAlmostEqual(error, expected[0])
            self.assertEqual(k, expected[1])

    def test_error_is_estimate_minus_truth(self):
        error, _ = model.worst_error({5: 1.0}, {5: 1.25})
        self.assertAlmostEqual(error, -0.25)


class ListTest(unittest.TestCase):
    def test_every_entry_changes_k_or_mode(self):
        entries = model.measurement_list()
        self.assertTrue(all(a != b for a, b in zip(entries, entries[1:])))
        for quick in (0, 1):
            ks = [k for k, mode in entries if mode == quick]
            self.assertEqual(ks.count(1), 8)
            self.assertEqual(ks.count(1023), 8)
            self.assertEqual(sorted(set(ks)), list(range(1, 1024)))


class SumsFileTest(unittest.TestCase):
    def write(self, text):
        return casefiles.write_text(self, text, ".txt")

    def test_reads_and_counts_clips(self):
        sums, clipped = model.read_sums(self.write("1 0 20800 0\n1 0 20810 1\n512 1 4000 0\n"))
        self.assertEqual(sums[0][1], [20800, 20810])
        self.assertEqual(sums[1][512], [4000])
        self.assertEqual(clipped, 1)

    def test_garbled_and_missing_fail(self):
        for text in ("1 0 20800\n", "1 0 x 0\n", "1024 0 5 0\n", "5 2 5 0\n"):
            with self.assertRaises(model.ModelError):
                model.read_sums(self.write(text))
        with self.assertRaises(model.ModelError):
            model.read_sums("/nonexistent/sums.txt")


if __name__ == "__main__":
    unittest.main()
