import glob
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def decks_with_clock_gate():
    found = []
    for path in sorted(glob.glob(os.path.join(ROOT, "bench", "**", "*.sp"), recursive=True)):
        text = open(path).read()
        if re.search(r"(?im)^\.include\s+\S*netlist/clock_gate\.sp", text):
            found.append((os.path.relpath(path, ROOT), text))
    return found


def test_every_deck_with_clock_gate_can_pick_either_logic():
    print("decks: clock_gate's .if needs both logic subcircuits and both parameters")
    decks = decks_with_clock_gate()
    assert len(decks) >= 10
    for name, text in decks:
        assert re.search(r"(?im)^\.include\s+\S*netlist/skip_ctrl_cosim\.sp", text), name
        assert re.search(r"(?im)^\.param\b.*\blogic_kit\s*=", text), name
        assert re.search(r"(?im)^\.param\b.*\blogic_skip\s*=", text), name
        # the kit cells' skip_ctrl comes from the deck or, in the model bench, from signoff's cells
        assert "build/logic/skip_ctrl.sp" in text or name.startswith(os.path.join("bench", "model")), name


def test_register_lines_only_with_kit_cells():
    print("decks: the kit flip-flops' .ic stops a co-simulating run, so it comes with logic_kit only")
    for name, text in decks_with_clock_gate():
        if "skip_registers.inc" not in text:
            continue
        kit = re.search(r"(?im)^\.param\b.*\blogic_kit\s*=\s*1\b", text)
        guarded = re.search(r"(?ims)^\.if \(logic_kit\)\s*\n\.include\s+skip_registers\.inc\s*\n\.endif", text)
        assert kit or guarded, name


def test_co_simulating_decks_keep_trtol():
    print("decks: a deck that may co-simulate keeps trtol at 7")
    for name, text in decks_with_clock_gate():
        if re.search(r"(?im)^\.param\b.*\blogic_kit\s*=\s*1\b", text):
            continue
        assert re.search(r"(?im)^set xtrtol=7$", text), name
