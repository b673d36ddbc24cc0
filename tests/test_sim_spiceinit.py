import threading

from benches import sim


def test_spiceinit_is_never_seen_part_written(tmp_path):
    sim.write_spiceinit(tmp_path)
    whole = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in whole and whole.count("osdi ") == len(sim.OSDI)
    seen, done = set(), threading.Event()

    def write():
        for _ in range(300):
            sim.write_spiceinit(tmp_path)

    def read():
        while not done.is_set():
            seen.add((tmp_path / ".spiceinit").read_text())

    readers = [threading.Thread(target=read) for _ in range(2)]
    writers = [threading.Thread(target=write) for _ in range(4)]
    for thread in readers + writers:
        thread.start()
    for thread in writers:
        thread.join()
    done.set()
    for thread in readers:
        thread.join()
    assert seen == {whole}
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
