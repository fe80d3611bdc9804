#!/usr/bin/env python3
# Tests of benches/logic_reset.sh: its reading of the simulator's count line, its failure
# when the simulator fails, and the reset test itself on the RTL and on the planted bug

import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic_reset.sh"
CASES = ROOT / "tests" / "cases" / "logic_reset"
PATCH = ROOT / "tests" / "faults" / "ctrl_reset_missing.patch"


def run(args, cwd=ROOT, env=None):
    return subprocess.run(["bash", str(SCRIPT)] + args, cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


class ReadCount(unittest.TestCase):
    def test_known_counts(self):
        result = run(["--log", str(CASES / "clean.log")])
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "unknown_after_reset = 0\n")
        result = run(["--log", str(CASES / "all_unknown.log")])
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "unknown_after_reset = 135\n")

    def test_missing_count_line_fails(self):
        result = run(["--log", str(CASES / "missing.log")])
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_count_fails(self):
        for case in ("garbled.log", "trailing.log"):
            result = run(["--log", str(CASES / case)])
            self.assertNotEqual(result.returncode, 0, case)
            self.assertEqual(result.stdout, "", case)

    def test_two_count_lines_fail(self):
        result = run(["--log", str(CASES / "two_counts.log")])
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_log_fails(self):
        result = run(["--log", str(CASES / "absent.log")])
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class Simulator(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def fake_tools(self, vvp_body):
        # iverilog that writes an empty file, and vvp that does what it is told
        bin_dir = self.tmp / "bin"
        bin_dir.mkdir()
        (bin_dir / "iverilog").write_text("#!/bin/sh\nwhile [ $# -gt 0 ]; do [ \"$1\" = -o ] && : > \"$2\"; shift; done\n")
        (bin_dir / "vvp").write_text("#!/bin/sh\n" + vvp_body + "\n")
        for tool in ("iverilog", "vvp"):
            (bin_dir / tool).chmod(0o755)
        env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(self.tmp / "out"))
        return env

    def test_simulator_failure_fails_even_with_a_count(self):
        env = self.fake_tools("echo 'unknown_after_reset = 0'; exit 1")
        result = run([], env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_simulator_without_count_fails(self):
        env = self.fake_tools("echo 'tb/reset_tb.sv:81: $finish called'; exit 0")
        result = run([], env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_compiler_failure_fails(self):
        env = self.fake_tools("echo 'unknown_after_reset = 0'")
        (self.tmp / "bin" / "iverilog").write_text("#!/bin/sh\necho 'syntax error' >&2\nexit 1\n")
        result = run([], env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_rtl_resets_every_output(self):
        # Icarus on the RTL as it is: every output bit known after reset
        env = dict(os.environ, SIGNOFF_DIR=str(self.tmp / "out"))
        result = run([], env=env)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "unknown_after_reset = 0\n")

    def test_planted_bug_is_counted(self):
        # The RTL in a copy with burst_q left out of the reset: LOCK and SEG_N, 7 bits, unknown
        copy = self.tmp / "copy"
        copy.mkdir()
        for folder in ("rtl", "tb", "benches"):
            shutil.copytree(ROOT / folder, copy / folder)
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(PATCH)], check=True)
        env = dict(os.environ, SIGNOFF_DIR=str(self.tmp / "out"))
        result = subprocess.run(["bash", "benches/logic_reset.sh"], cwd=copy, env=env,
                                capture_output=True, text=True, timeout=300)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "unknown_after_reset = 7\n")


if __name__ == "__main__":
    unittest.main()
