# A step under a pending row: a miss while it fails, an error once it passes

import pytest

from epstick import listed


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\nepstick:block:flow   stops in detailed routing\n")
    return path


@pytest.mark.parametrize("key, command, status", [
    ("epstick:block:flow", "exit 2", 0),
    ("epstick:block:flow", "true", 1),
    ("epstick:block:other", "exit 2", 2),
    ("epstick:block:other", "true", 0),
])
def test_status(pending, capsys, key, command, status):
    assert listed.main([key, command, "--pending", str(pending)]) == status
    print(capsys.readouterr().out)


def test_reason_is_read(pending):
    assert listed.reason("epstick:block:flow", pending) == "stops in detailed routing"
    assert listed.reason("epstick:block", pending) is None


def test_missing_pending_list_fails(tmp_path):
    assert listed.main(["epstick:block:flow", "true", "--pending", str(tmp_path / "none")]) == 1
