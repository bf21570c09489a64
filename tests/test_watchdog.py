"""Watchdog on simulated time"""

import sys
import threading
import time

import pytest

from wasatch import spice

# Each step of the fake simulator is a fragment (| for a carriage return), sleepN in seconds or
# burnN, which uses CPU until the child has used N CPU seconds. Each fragment is followed by
# pace CPU seconds of work.
CHILD = """
import sys, time
pace = float(sys.argv[1])
for step in sys.argv[2:]:
    if step.startswith("sleep"):
        time.sleep(float(step[5:]))
    elif step.startswith("burn"):
        while time.process_time() < float(step[4:]):
            pass
    else:
        sys.stdout.write(step.replace("|", "\\r"))
        sys.stdout.flush()
        until = time.process_time() + pace
        while time.process_time() < until:
            pass
"""

POLL = 0.1
STALL = 5


def fragment(value):
    return f" Reference value :  {value:.5e}|"


def fake(tmp_path, pace, steps, **watch):
    watch.setdefault("timeout", 30)
    command = [sys.executable, "-S", "-c", CHILD, str(pace), *steps]
    return spice.follow(command, tmp_path / "fake.log", poll=POLL, **watch)


def test_stall_is_caught_with_its_last_time(tmp_path):
    print("a run that stops printing time is killed within its stall window")
    steps = [fragment(1e-9) + fragment(2e-9), fragment(3e-9), "burn20"]
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match=r"stalled at 3e-09 s"):
        fake(tmp_path, 0.01, steps, stall=STALL)
    assert time.monotonic() - started < 5
    info = spice.run_info()
    assert info["ended"] == "stall" and info["sim_time"] == 3e-9


def test_steady_run_is_not_stopped(tmp_path):
    print("a run that gains 0.1 ns every 20 ms ends on its own")
    steps = [fragment(0.1e-9 * count) for count in range(1, 61)]
    assert fake(tmp_path, 0.02, steps, stall=STALL, stop_time=6e-9) == 0
    info = spice.run_info()
    assert info["ended"] == "exit" and info["sim_time"] == pytest.approx(6e-9)


def test_crawl_under_the_threshold_is_caught(tmp_path):
    print("a run that gains 0.0025 ns every 50 ms crawls and is stopped")
    steps = [fragment(0.0025e-9 * count) for count in range(1, 61)]
    with pytest.raises(spice.SpiceError, match="stalled at"):
        fake(tmp_path, 0.05, steps, stall=STALL)
    assert spice.run_info()["sim_time"] < 0.2e-9


def test_garbled_fragments_are_not_progress(tmp_path):
    print("garbled fragments after a good one leave the time where it was")
    garbled = [" Reference value :  2.0.0e-09|", " Reference value :  nan|", " Reference value :  -3e-09|",
               " Reference value : |", " Reference valu :  4e-09|", " Reference value :  5e-09 ps|"]
    steps = [fragment(1e-9)] + garbled * 5 + ["burn20"]
    with pytest.raises(spice.SpiceError, match=r"stalled at 1e-09 s"):
        fake(tmp_path, 0.02, steps, stall=STALL)
    assert spice.run_info()["sim_time"] == 1e-9


def test_silent_start_is_caught(tmp_path):
    print("a run that prints no time at all is stopped")
    with pytest.raises(spice.SpiceError, match="before any time was printed.*CPU s"):
        fake(tmp_path, 0.01, ["burn20"], stall=STALL)


def test_idle_child_is_caught_by_the_wall_clock(tmp_path):
    print("a child that uses no CPU and prints nothing is stopped after WALL_FACTOR stall windows")
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match=r"stalled at 1e-09 s.*wall clock"):
        fake(tmp_path, 0.01, [fragment(1e-9), "sleep60"], stall=STALL)
    elapsed = time.monotonic() - started
    assert spice.WALL_FACTOR * STALL * POLL <= elapsed < spice.WALL_FACTOR * STALL * POLL + 3


def test_fragment_split_between_polls(tmp_path):
    print("a fragment cut in two by a poll is read whole")
    steps = [" Reference value :  1.2", "sleep0.3", "3456e-08|"]
    assert fake(tmp_path, 0.01, steps) == 0
    assert spice.run_info()["sim_time"] == 1.23456e-8


def test_stall_threshold():
    print("0.04 ns over the window is a stall and 0.06 ns is not, whichever comes first")
    progress = spice.Progress()
    progress.last = 1e-9
    for gains, verdict in [((0.04e-9, 0.06e-9), (True, False)), ((0.06e-9, 0.04e-9), (False, True))]:
        history = [(0.0, 0.0, 0.0), (30.0, 30.0, 0.0), (60.0, 60.0, 0.0)]
        for gain, stops in zip(gains, verdict):
            for share in (0.5, 1.0):
                wall, cpu, _ = history[-1]
                history.append((wall + 30.0, cpu + 30.0, history[-2 if share == 1.0 else -1][2] + gain * share))
            assert bool(spice.stalled(progress, history, None, 2, 30.0)) == stops
    assert "in 60 CPU s" in spice.stalled(progress, [(0.0, 0.0, 0.0), (30.0, 30.0, 0.0), (60.0, 60.0, 0.0)],
                                          None, 2, 30.0)


def test_stall_window_counts_cpu_seconds():
    print("no gain over 60 wall s at a quarter of a core is no stall until 60 CPU s have passed")
    progress = spice.Progress()
    progress.last = 1e-9
    history = [(30.0 * poll, 7.5 * poll, 0.0) for poll in range(8)]
    assert spice.stalled(progress, history, None, 2, 30.0) is None
    history.append((240.0, 60.0, 0.0))
    assert "in 60 CPU s" in spice.stalled(progress, history, None, 2, 30.0)
    idle = [(30.0 * poll, 0.0, 0.0) for poll in range(17)]
    assert "in 480 s of wall clock" in spice.stalled(progress, idle, None, 2, 30.0)
    assert spice.stalled(progress, idle[:16], None, 2, 30.0) is None


def test_new_analysis_counts_as_progress():
    print("a fall in time starts a new analysis, in both orders")
    progress = spice.Progress()
    progress.feed(fragment(5e-9).replace("|", "\r") + fragment(1e-9).replace("|", "\r"))
    assert progress.last == 1e-9 and progress.advance == pytest.approx(6e-9)
    progress = spice.Progress()
    progress.feed(fragment(1e-9).replace("|", "\r") + fragment(5e-9).replace("|", "\r"))
    assert progress.last == 5e-9 and progress.advance == pytest.approx(5e-9)


def test_quiet_end_of_transient_is_left_alone(tmp_path):
    print("silence after the transient's end, or an operating point's 0, is the control block, not a stall")
    steps = [fragment(9.98e-9), fragment(0.0), "burn2"]
    assert fake(tmp_path, 0.01, steps, stall=STALL, stop_time=10e-9) == 0
    assert spice.run_info()["sim_time"] == 9.98e-9
    with pytest.raises(spice.SpiceError, match=r"stalled at 0 s"):
        fake(tmp_path, 0.01, steps, stall=STALL)


def test_time_out_still_fails(tmp_path):
    print("the time-out stops a run that never ends once it has used its CPU seconds")
    with pytest.raises(spice.SpiceError, match="no end after 0.5 CPU s"):
        fake(tmp_path, 0.01, ["burn20"], timeout=0.5)
    info = spice.run_info()
    assert info["ended"] == "time-out" and 0.5 <= info["cpu_s"] < 1.0


def test_time_out_counts_cpu_not_wall(tmp_path):
    print("a child that sleeps 1 s and then ends is inside a 0.5 CPU s time-out; one that sleeps on is stopped")
    assert fake(tmp_path, 0.01, ["sleep1", fragment(1e-9)], timeout=0.5) == 0
    with pytest.raises(spice.SpiceError, match="no end after 2 s of wall clock"):
        fake(tmp_path, 0.01, ["sleep20"], timeout=0.25)


def test_cpu_rate_of_a_known_run(tmp_path):
    print("a child that burns 0.6 CPU s over 2 ns records 0.3 CPU s per ns")
    assert fake(tmp_path, 0.01, ["burn0.6", fragment(2e-9)], stop_time=2e-9) == 0
    info = spice.run_info()
    assert 0.58 <= info["cpu_s"] < 1.0
    assert info["cpu_s_per_ns"] == pytest.approx(info["cpu_s"] / 2)
    assert 0.29 <= info["cpu_s_per_ns"] < 0.5


def test_timeout_from_rate():
    print("40 CPU s per ns over 52 ns at 1.5 times is 3120 s")
    assert spice.timeout_from_rate(40.0, 52e-9) == pytest.approx(3120.0)
    assert spice.timeout_from_rate(80.0, 26e-9) == pytest.approx(3120.0)


def test_bad_inputs_fail(tmp_path):
    print("a missing or garbled rate, stop time, stall count or record raises")
    for rate, stop in [(0.0, 52e-9), (-40.0, 52e-9), (float("nan"), 52e-9), (40.0, 0.0), (40.0, float("inf"))]:
        with pytest.raises(ValueError):
            spice.timeout_from_rate(rate, stop)
    with pytest.raises(TypeError):
        spice.timeout_from_rate(None, 52e-9)
    with pytest.raises(ValueError):
        fake(tmp_path, 0.01, [], stall=0)
    with pytest.raises(ValueError):
        fake(tmp_path, 0.01, [], stop_time=-1e-9)
    with pytest.raises(FileNotFoundError):
        spice.follow([sys.executable, "-c", "pass"], tmp_path / "missing" / "fake.log")

    # read the record of a fresh thread
    outcome = []

    def read():
        try:
            outcome.append(spice.run_info())
        except spice.SpiceError:
            outcome.append("raised")

    thread = threading.Thread(target=read)
    thread.start()
    thread.join()
    assert outcome == ["raised"]


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_cpu_rate_after_the_mark(tmp_path, first, second):
    print(f"{first} CPU s over the first ns, {second} over the second: the rate after 1 ns is {second} CPU s per ns")
    steps = [f"burn{first}", fragment(1e-9), "sleep0.3", f"burn{first + second}", fragment(2e-9)]
    assert fake(tmp_path, 0.01, steps, stop_time=2e-9, mark=1e-9) == 0
    info = spice.run_info()
    assert info["cpu_s_per_ns"] == pytest.approx((first + second) / 2, abs=0.1)
    assert info["cpu_s_per_ns_after_mark"] == pytest.approx(second, abs=0.12)


def test_rate_after_known_samples():
    print("CPU at the mark is interpolated between the samples on either side, in both orders of rate")
    assert spice.rate_after([(0.0, 0.0), (1e-9, 10.0), (3e-9, 70.0)], 2e-9) == pytest.approx(30.0)
    assert spice.rate_after([(0.0, 0.0), (1e-9, 30.0), (3e-9, 50.0)], 2e-9) == pytest.approx(10.0)
    assert spice.rate_after([(0.0, 0.0), (2e-9, 20.0), (2e-9, 25.0), (4e-9, 65.0)], 2e-9) == pytest.approx(22.5)


def test_rate_after_bad_inputs_fail(tmp_path):
    print("a mark outside the run, too few samples or samples out of order raise; a mark never reached gives no rate")
    for samples, mark in [([(0.0, 0.0), (1e-9, 5.0)], 2e-9), ([(0.0, 0.0)], 0.5e-9),
                          ([(0.0, 0.0), (2e-9, 5.0), (1e-9, 6.0)], 0.5e-9)]:
        with pytest.raises(ValueError):
            spice.rate_after(samples, mark)
    for mark in (0.0, -1e-9, float("nan")):
        with pytest.raises(ValueError):
            fake(tmp_path, 0.01, [], mark=mark)
    assert fake(tmp_path, 0.01, [fragment(1e-9)], stop_time=1e-9, mark=3e-9) == 0
    assert spice.run_info()["cpu_s_per_ns_after_mark"] is None
    with pytest.raises(spice.SpiceError):
        fake(tmp_path, 0.01, [fragment(0.5e-9), "burn20"], stall=STALL, stop_time=2e-9, mark=0.2e-9)
    assert spice.run_info()["cpu_s_per_ns_after_mark"] is None


def test_last_time_rounded_past_the_stop(tmp_path):
    print("a last printed time that rounds past stop_time still gives the rate after the mark")
    stop = 4.606067e-8
    steps = ["burn0.3", fragment(1e-8), "burn0.6", " Reference value :  4.60607e-08|", "sleep0.5"]
    assert fake(tmp_path, 0.01, steps, stop_time=stop, mark=2e-8) == 0
    info = spice.run_info()
    assert info["sim_time"] == 4.60607e-8 > stop
    assert info["cpu_s_per_ns_after_mark"] is not None and info["cpu_s_per_ns_after_mark"] > 0

