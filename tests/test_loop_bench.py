import os

from measure.netlist import logical_lines, parse

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def instances(lines):
    """Instance lines as comparable tuples, with words in lower case."""
    result = set()
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("x") and not words[0].startswith("xload"):
            result.add(tuple(words))
    return result


def test_loop_bench_is_the_top_level_opened_at_the_ota_outputs_and_first_stage_loop():
    top_lines = []
    inside = False
    for line in logical_lines(os.path.join(ROOT, "circuits", "trackhold.sp")):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside:
            top_lines.append(" ".join("0" if word.lower() == "vss" else word for word in line.split()))
    bench = instances(logical_lines(os.path.join(ROOT, "benches", "loop.sp")))
    opened = set()
    for words in bench:
        if words[0] == "xota":
            words = tuple({"drvp": "outp", "drvn": "outn", "cm1d": "cm1", "bstp": "casp", "bstn": "casn"}.get(word, word) for word in words)
        opened.add(words)
    assert opened == instances(top_lines)


def test_trackhold_instantiates_every_leaf_block_once():
    subckts, _ = parse(logical_lines(os.path.join(ROOT, "circuits", "trackhold.sp")))
    cells = [cell for _, _, cell in subckts["trackhold"]["instances"]]
    for block in ("clkgen", "bias", "swpair", "swtiming", "holdsw", "ota"):
        assert cells.count(block) == 1
