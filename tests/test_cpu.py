"""CPU summary of a sign-off"""

import pytest

from fundq import cpu


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_every_run_and_the_sum(tmp_path, capsys):
    write_log(tmp_path / "spec" / "lane" / "tt", "errors = 0\ncpu_s = 1500.5\n")
    write_log(tmp_path / "spec" / "blocks" / "ss", "cpu_s = 600\n")
    found = dict(cpu.runs(tmp_path))
    print(f"runs {found}")
    assert found == {"spec/blocks/ss": 600.0, "spec/lane/tt": 1500.5}


def test_a_run_without_cpu_fails(tmp_path):
    write_log(tmp_path / "spec" / "lane" / "tt", "errors = 0\n")
    with pytest.raises(SystemExit):
        cpu.runs(tmp_path)


def test_garbled_cpu_fails(tmp_path):
    write_log(tmp_path / "spec" / "lane" / "tt", "cpu_s = lots\n")
    with pytest.raises(SystemExit):
        cpu.runs(tmp_path)


def test_no_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu.runs(tmp_path)


def test_core_slots_hold_runs_to_the_cores(tmp_path, monkeypatch):
    import threading
    import time

    from fundq import spice
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 2)
    held, most, lock = [0], [0], threading.Lock()

    def run():
        with spice.core_slot():
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.3)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    print(f"five runs on two cores, at most {most[0]} at once")
    assert most[0] == 2
