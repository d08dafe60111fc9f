import io

from irva.runner import Progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


def drive(stream, total, cached=()):
    progress = Progress(stream, "INVx1 tt nominal", total)
    for index in range(total):
        progress.advance(index in cached)
    progress.close()
    return stream.getvalue()


def test_log_gets_a_line_a_tenth():
    text = drive(io.StringIO(), 1000, cached=range(0, 1000, 4))
    lines = text.splitlines()
    assert "\r" not in text and text.endswith("\n")
    assert len(lines) == 11
    assert lines[0] == "INVx1 tt nominal: 1000 decks"
    assert lines[1] == "INVx1 tt nominal: 100 done, 25 cached, 900 left"
    assert lines[-1] == "INVx1 tt nominal: 1000 done, 250 cached, 0 left"
    assert [int(line.split(": ")[1].split()[0]) for line in lines[1:]] == list(range(100, 1001, 100))


def test_log_with_few_decks():
    assert drive(io.StringIO(), 1).splitlines() == ["INVx1 tt nominal: 1 decks",
                                                     "INVx1 tt nominal: 1 done, 0 cached, 0 left"]
    lines = drive(io.StringIO(), 3).splitlines()
    assert [line.split(": ")[1] for line in lines] == ["3 decks", "1 done, 0 cached, 2 left",
                                                        "2 done, 0 cached, 1 left", "3 done, 0 cached, 0 left"]


def test_log_with_a_count_just_past_ten():
    lines = drive(io.StringIO(), 11).splitlines()
    assert len(lines) == 11
    assert lines[-1] == "INVx1 tt nominal: 11 done, 0 cached, 0 left"


def test_terminal_keeps_one_line():
    text = drive(Terminal(), 1000)
    assert text.count("\n") == 1 and text.endswith("   \n")
    assert text.count("\r") == 50
    assert text.rstrip().split("\r")[-1] == "INVx1 tt nominal: 1000 done, 0 cached, 0 left"
