import subprocess

import pytest

import logic_sim
from logic_sim import SimulationError


def finished(stdout, returncode=0, stderr=""):
    return subprocess.CompletedProcess(["vvp"], returncode, stdout, stderr)


def test_period_in_ps():
    text = "current_design margin_sequencer\n\nset clk_period 2.5\ncreate_clock -period $clk_period clock\n"
    assert logic_sim.clock_period_ps(text) == pytest.approx(2500.0)


@pytest.mark.parametrize("text", ["create_clock -period 2.5 clock\n", "set clk_period fast\n",
                                  "set clk_period 2.5\nset clk_period 3.0\n", "set clk_period -2.5\n"])
def test_period_missing_or_garbled(text):
    with pytest.raises(SimulationError):
        logic_sim.clock_period_ps(text)


def test_failures_counted():
    text = ("wicketmatch_model: 81250000 ps: word 7 misses one bit but detects 223.0 ps after LATCH\n"
            "logic_bench: 1226250000 ps: tightest code 0, expected 1\n"
            "logic_bench: failures 12\n")
    assert logic_sim.run_count(finished(text), "logic_bench: failures") == 12


def test_reset_count():
    text = "logic_reset: output bit 68 is x in reset\nlogic_reset: unknown outputs 3\n"
    assert logic_sim.run_count(finished(text), "logic_reset: unknown outputs") == 3


@pytest.mark.parametrize("text", ["logic_bench: case good\n", "logic_bench: failures 1\nlogic_bench: failures 0\n",
                                  "logic_bench: failures many\n", "logic_bench: failures -1\n"])
def test_count_missing_or_garbled(text):
    with pytest.raises(SimulationError):
        logic_sim.run_count(finished(text), "logic_bench: failures")


def test_crashed_run_fails():
    with pytest.raises(SimulationError):
        logic_sim.run_count(finished("logic_bench: failures 0\n", returncode=1), "logic_bench: failures")


@pytest.mark.parametrize("line", ["VVP ERROR: %cmp/u operand width mismatch",
                                  "internal error: 14vvp_fun_concat: recv_string(good) not implemented",
                                  "FATAL: model.sv:90: wicketmatch_model: no +params=PATH",
                                  "ERROR: logic_bench.sv:40: bad"])
def test_simulator_error_voids_run(line):
    with pytest.raises(SimulationError):
        logic_sim.run_count(finished("logic_bench: failures 0\n", stderr=line + "\n"), "logic_bench: failures")
