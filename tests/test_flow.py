"""Flow report tests."""
import importlib.util
import os
import shutil
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
POST = os.path.join(os.path.dirname(HERE), "flow", "flow_post.py")

spec = importlib.util.spec_from_file_location("flow_post", POST)
flow_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_post)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swap_corners(text):
    """The same report with the slow and fast sections exchanged."""
    return (text.replace("== slow ", "== corner_a ")
                .replace("== fast ", "== slow ")
                .replace("== corner_a ", "== fast "))


class Timing(unittest.TestCase):
    # timing_slow_worse.rpt comes from tests/cases/flow/make_timing_case.py

    def test_known_answer(self):
        corners = flow_post.timing(case("timing_slow_worse.rpt"))
        self.assertAlmostEqual(corners["slow"]["setup"], 46.2251, places=4)
        self.assertAlmostEqual(corners["fast"]["hold"], 0.1085, places=4)
        self.assertAlmostEqual(corners["slow"]["skew_ps"], 30.0, places=3)
        self.assertAlmostEqual(corners["fast"]["skew_ps"], 10.0, places=3)
        self.assertEqual(corners["netlist_faults"], 0)

    def test_worst_in_both_orders(self):
        for text in (case("timing_slow_worse.rpt"), swap_corners(case("timing_slow_worse.rpt"))):
            work = tempfile.mkdtemp()
            try:
                self.write_run(work, text)
                values = flow_post.figures(work)
            finally:
                shutil.rmtree(work)
            self.assertAlmostEqual(values["setup_slack_ns"], 46.2251, places=4)
            self.assertAlmostEqual(values["hold_slack_ns"], 0.1085, places=4)
            self.assertAlmostEqual(values["phase_skew_ps"], 30.0, places=3)
            self.assertEqual(values["violations"], 3)

    def test_negative_slack_kept(self):
        text = case("timing_slow_worse.rpt").replace("0.1085   slack (MET)", "-0.0420   slack (VIOLATED)")
        self.assertAlmostEqual(flow_post.timing(text)["fast"]["hold"], -0.042, places=4)

    def test_garbled_slack_fails(self):
        text = case("timing_slow_worse.rpt").replace("46.2251   slack (MET)", "46.2251   slack (ME")
        with self.assertRaises(flow_post.ReportError):
            flow_post.timing(text)

    def test_missing_section_fails(self):
        text = case("timing_slow_worse.rpt").replace("== fast arrival ph[3] rise", "== fast arrival ph[5] rise")
        with self.assertRaises(flow_post.ReportError):
            flow_post.timing(text)

    def test_swapped_endpoint_fails(self):
        text = case("timing_slow_worse.rpt").replace("Endpoint: ph[2] ", "Endpoint: ph[1] ", 1)
        with self.assertRaises(flow_post.ReportError):
            flow_post.timing(text)

    def test_shared_flop_counted(self):
        text = case("timing_slow_worse.rpt").replace("g_phase\\[10\\]", "g_phase\\[0\\]")
        self.assertEqual(flow_post.timing(text)["netlist_faults"], 1)

    def test_extra_load_counted(self):
        text = case("timing_slow_worse.rpt").replace(
            "g_phase\\[3\\].u_flop/q$_DFF_PN0_:sky130_fd_sc_hd__dfrtp_1:1",
            "g_phase\\[3\\].u_flop/q$_DFF_PN0_:sky130_fd_sc_hd__dfrtp_1:2")
        self.assertEqual(flow_post.timing(text)["netlist_faults"], 1)

    def write_run(self, work, text):
        folder = os.path.join(work, "reports", flow_post.DESIGN)
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, "drc_two.rpt"), os.path.join(folder, "5_route_drc.rpt"))
        folder = os.path.join(work, "logs", flow_post.DESIGN)
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, "route_antenna.log"), os.path.join(folder, "5_2_route.log"))
        with open(os.path.join(work, "phase_report.rpt"), "w") as handle:
            handle.write(text)
        with open(os.path.join(work, "cpu.txt"), "w") as handle:
            handle.write("100.5 9.5\n0.5 0.1\n")


class Reports(unittest.TestCase):

    def test_drc_count(self):
        self.assertEqual(flow_post.route_drc(case("drc_two.rpt")), 2)
        self.assertEqual(flow_post.route_drc(""), 0)

    def test_drc_garbled_fails(self):
        with self.assertRaises(flow_post.ReportError):
            flow_post.route_drc(case("drc_garbled.rpt"))

    def test_antenna_last_check(self):
        self.assertEqual(flow_post.antenna(case("route_antenna.log")), 1)

    def test_antenna_missing_fails(self):
        with self.assertRaises(flow_post.ReportError):
            flow_post.antenna(case("drc_two.rpt"))

    def test_cpu_sum(self):
        self.assertAlmostEqual(flow_post.cpu_seconds("100.5 9.5\nCommand exited\n0.5 0.1\n"), 110.6)

    def test_missing_report_fails(self):
        work = tempfile.mkdtemp()
        try:
            with self.assertRaises(flow_post.ReportError):
                flow_post.figures(work)
        finally:
            shutil.rmtree(work)
