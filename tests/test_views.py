import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subckt_ports(path, name):
    text = (ROOT / path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def stub_ports(path):
    text = (ROOT / path).read_text()
    return re.findall(r"^\s*(?:input|output|inout)\s+wire\s+(\w+)", text, re.MULTILINE)


def test_stub_ports_follow_the_schematic():
    assert stub_ports("rtl/mudtone_tx.v") == subckt_ports("spice/mudtone_tx.spice", "mudtone_tx")


def test_stub_has_no_body():
    text = (ROOT / "rtl/mudtone_tx.v").read_text()
    body = text.split(");", 1)[1]
    assert body.split() == ["endmodule"]
