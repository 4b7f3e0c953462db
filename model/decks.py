import os
import re
from dataclasses import dataclass

from measure.table import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIQUAD = os.path.join(ROOT, "spice", "biquad.spice")
NEGR = os.path.join(ROOT, "spice", "negr.spice")
CTRL = os.path.join(ROOT, "spice", "ctrl.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture", "common.spice")
STANDARD_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

CODES = range(1, 8)
DETAIL_CODE = 4              # frequency code of the DC sweeps, the noise runs and the transistor comparison
DETAIL_Q_CODE = 4
RECORD_CODES = (1, 4, 7)     # frequency codes of the long records' DC curves
RECORD_SWEEP = (-0.5, 0.5, 0.01)   # vmd in the records' DC sweeps
RECORD_NEGR_GAIN = 0.7       # negr's differential voltage over vmd in the records' DC sweeps (0.5 in the others)
BLOCK_SWEEP = "dec 20 1e5 1e8"
BIQUAD_SWEEP = "dec 100 1e6 1e8"   # the f0 bench's sweep, so that the peak is read from the same points
DC_SWEEP = (-0.4, 0.4, 0.01)  # OTA and gm_in input, V differential; negr gets half of it
CM_OFFSET = 0.01             # differential input held during the CM sweeps, V
CM_LOW = 0.05                # lowest common mode of the CM sweeps, V
CM_STEP = 0.02
INPUT_CM = 0.9               # the benches' input common mode
SOURCE_LEG = 500             # half of the 1 kOhm differential source


@dataclass
class Corner:
    header: str              # the corner's model includes, .temp and .param vdd
    netlist: str             # the listed cells, the OTA as its extraction
    directory: str           # where the decks run and write


@dataclass
class NegrCell:
    name: str
    slice: int               # frequency code bit that enables it
    q_bit: int               # Q code bit that enables it, -1 for a damping cell that is always on
    gates_crossed: bool      # True for a cross-coupled cell
    parameters: str


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_body(path, name):
    body, inside = [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise MeasureError(f"{path} holds no subcircuit {name}")


# TANK NETLIST

TANK_NODES = {"intp": ("int", "p"), "intn": ("int", "n"), "outp": ("out", "p"), "outn": ("out", "n")}


def grounded_capacitors(path=BIQUAD):
    """[(element, node, model or None, parameters or value)] for every capacitor from a node to vss in
    biquad_core: the MIM tank capacitors and the estimated wire loads."""
    found = []
    for line in subckt_body(path, "biquad_core"):
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and len(words) >= 4 and "cap_mim" in words[3]:
            model, parameters = words[3], " ".join(words[4:])
        elif name.startswith("c") and len(words) >= 4:
            model, parameters = None, words[3]
        else:
            continue
        if words[2] == "vss":
            found.append((words[0], words[1], model, parameters))
    return found


def tank_capacitors(path=BIQUAD):
    """{(node, side): [(element, model or None, value or parameters)]} on each tank node."""
    found = {key: [] for key in TANK_NODES.values()}
    for element, node, model, parameters in grounded_capacitors(path):
        if node in TANK_NODES:
            found[TANK_NODES[node]].append((element, model, parameters))
    if not all(found.values()):
        raise MeasureError(f"{path}: no tank capacitor on some tank node of biquad_core")
    return found


def capacitor_line(prefix, element, node, model, parameters):
    if model:
        return f"x{prefix}_{element} {node} 0 {model} {parameters}"
    return f"c{prefix}_{element} {node} 0 {parameters}"


def negr_cells(path=NEGR):
    """The npair cells of negr with what enables each."""
    cells = []
    for line in subckt_body(path, "negr"):
        words = line.split()
        if not words[0].lower().startswith("x") or "npair" not in words:
            continue
        at = words.index("npair")
        nodes, parameters = words[1:at], " ".join(words[at + 1:])
        if len(nodes) != 12:
            raise MeasureError(f"{path}: {words[0]} has {len(nodes)} nodes, npair has 12")
        _, _, a, b, ga, gb, _, _, en1, en2, _, _ = nodes
        if (a, b) != ("xp", "xn") or {ga, gb} != {"xp", "xn"}:
            raise MeasureError(f"{path}: {words[0]} is not on the tank node pair xp, xn")
        slice_match = re.fullmatch(r"on(\d)", en1)
        q_match = re.fullmatch(r"qon(\d)", en2)
        if not slice_match or not (q_match or en2 == "vdd"):
            raise MeasureError(f"{path}: {words[0]} has enables {en1}, {en2}, not on<k> and qon<k> or vdd")
        cells.append(NegrCell(words[0], int(slice_match.group(1)), int(q_match.group(1)) if q_match else -1,
                              ga == "xn", parameters))
    if not cells:
        raise MeasureError(f"{path}: negr holds no npair cell")
    return cells


def cell_is_on(cell, fcode, qcode):
    fcode = max(fcode, 1)                       # ctrl runs code 0 as code 1
    return bool((fcode >> cell.slice) & 1) and (cell.q_bit < 0 or bool((qcode >> cell.q_bit) & 1))


def standard_cells(pdk_root, ctrl=CTRL):
    """Text of the kit's standard cells that ctrl instantiates."""
    with open(ctrl) as handle:
        names = set(re.findall(r"sky130_fd_sc_hd__\w+", handle.read()))
    path = os.path.join(pdk_root, STANDARD_CELLS)
    try:
        with open(path) as handle:
            library = handle.read().splitlines(keepends=True)
    except OSError as error:
        raise MeasureError(f"cannot read the kit's standard cells {path}: {error.strerror}") from None
    text, keep, found = [], False, set()
    for line in library:
        if line.lower().startswith(".subckt"):
            keep = line.split()[1] in names
            if keep:
                found.add(line.split()[1])
        if keep:
            text.append(line)
            if line.lower().startswith(".ends"):
                keep = False
    missing = names - found
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(sorted(missing))}")
    return "".join(text)


def code_level(code, bit):
    return (code >> bit) & 1


def control_header():
    return (".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "let supply = @vdd[dc]\n"
            "set supply = \"$&supply\"\n")


# BLOCK DECK

def blocks_deck(corner, level, cells=None, capacitors=None, records=False):
    """Every block on its own, biased from one copy of the bias tree, its ports held at the tank's common mode
    (level, from the start deck) and driven differentially from vmd: each OTA twice (input driven, output
    driven), gm_in twice (through the source resistance, and at its output), every negr cell on and off, and
    each tank node's capacitors. One ac a frequency code; the DC sweeps, noise and CM sweeps at DETAIL_CODE. With
    records, the DC curves are swept again at RECORD_CODES after everything else, for the long records."""
    cells = negr_cells() if cells is None else cells
    capacitors = tank_capacitors() if capacitors is None else capacitors
    lines = [
        "model: block parameters",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {FIXTURE}",
        f".param fcode={DETAIL_CODE} qcode={DETAIL_Q_CODE}",
        "ven ens 0 {vdd}",
        "",
        "* BIAS",
        "* From the fixture's reference mirror, as the biquad is fed on every bench.",
        "xbias vdd 0 iref pd pdb vbn vbr vbc vbq vcmref bias",
        "vpd pd 0 0",
        "vpdb pdb 0 {vdd}",
        "",
        "* CODE LINES",
    ]
    for bit in range(3):
        on = code_level(DETAIL_CODE, bit)
        lines += [f"von{bit} on{bit} 0 {{vdd*{on}}}", f"vonb{bit} onb{bit} 0 {{vdd*{1 - on}}}"]
    lines += [
        "",
        "* HOLD AND DRIVE",
        "* Ports sit where the CM loops settle the tank in the start deck, and vcmo and vcmi move them for the CM",
        "* sweeps (vcmi the OTA's input alone). vmd drives every block at once, so one ac, DC sweep or noise run",
        "* serves them all.",
        f"vcm0 cm0 0 {level:.6f}",
        "vcmo cm cm0 dc 0",
        "vcmi cmi cm0 dc 0",
        f"vicm icm 0 {INPUT_CM}",
        "vmd md 0 dc 0 ac 1",
        "",
        "* OTA, INPUT DRIVEN",
        "eai1 ai1 cmi md 0 0.5",
        "eai2 ai2 cmi md 0 -0.5",
        "vaip ai1 aip 0",
        "vain ai2 ain 0",
        "vaop aop cm 0",
        "vaon aon cm 0",
        "xota_a vdd 0 aip ain aop aon vbn vbc vcmref pdb acm acm on0 on1 on2 onb0 onb1 onb2 ota",
        "",
        "* OTA, OUTPUT DRIVEN",
        "vbip cm bip 0",
        "vbin cm bin 0",
        "ebo1 bo1 cm md 0 0.5",
        "ebo2 bo2 cm md 0 -0.5",
        "vbop bop bo1 0",
        "vbon bon bo2 0",
        "xota_b vdd 0 bip bin bop bon vbn vbc vcmref pdb bcm bcm on0 on1 on2 onb0 onb1 onb2 ota",
        "",
        "* GM_IN THROUGH THE FIXTURE'S SOURCE RESISTANCE",
        "* Its load gates sit on the CMFB line of an OTA whose outputs are at the tank's common mode, as in the tank.",
        "egs1 sp icm md 0 0.5",
        "egs2 sn icm md 0 -0.5",
        "vgop gop cm 0",
        "vgon gon cm 0",
        "xgm_a vdd 0 inp inn gop gon vbn pdb bcm on0 on1 on2 onb0 onb1 onb2 gm_in",
        "",
        "* GM_IN, OUTPUT DRIVEN",
        f"rhs1 icm hip {SOURCE_LEG}",
        f"rhs2 icm hin {SOURCE_LEG}",
        "eho1 ho1 cm md 0 0.5",
        "eho2 ho2 cm md 0 -0.5",
        "vhop hop ho1 0",
        "vhon hon ho2 0",
        "xgm_b vdd 0 hip hin hop hon vbn pdb bcm on0 on1 on2 onb0 onb1 onb2 gm_in",
        "",
        "* OUTPUT LOAD",
        "* The fixture's own load on outp and outn.",
        "elo1 lo1 cm md 0 0.5",
        "elo2 lo2 cm md 0 -0.5",
        "vlop lo1 outp 0",
        "vlon lo2 outn 0",
        "",
        "* TANK CAPACITORS",
        "* Copies of every capacitor that biquad_core puts from a tank node to ground.",
    ]
    for node in ("int", "out"):
        for side, gain in (("p", 0.5), ("n", -0.5)):
            lines += [f"e{node}{side} {node}{side}d cm md 0 {gain}",
                      f"v{node}{side} {node}{side}d {node}{side}t 0"]
            for element, model, parameters in capacitors[(node, side)]:
                lines.append(capacitor_line(node, element, f"{node}{side}t", model, parameters))
    lines += [
        "",
        "* NEGR CELLS",
        "* Each npair cell of negr on its own, on and off. The cells of a negr share only the tank nodes and the bias",
        "* lines, so negr at any code is the sum of its cells. Driven with half the differential voltage.",
        "enp np cm md 0 0.25",
        "enn nn cm md 0 -0.25",
    ]
    for index, cell in enumerate(cells):
        for state, (en, enb) in (("on", ("vdd", "0")), ("off", ("0", "vdd"))):
            tag = f"{state}{index}"
            gates = f"{tag}n {tag}p" if cell.gates_crossed else f"{tag}p {tag}n"
            lines += [f"v{tag}p np {tag}p 0", f"v{tag}n nn {tag}n 0",
                      f"x{tag} vdd 0 {tag}p {tag}n {gates} vbq vbr {en} {en} {enb} {enb} npair {cell.parameters}"]
    on_cells = [index for index, cell in enumerate(cells) if cell_is_on(cell, DETAIL_CODE, DETAIL_Q_CODE)]
    negr_sum = " + ".join(f"i(von{index}p) - i(von{index}n)" for index in on_cells)
    lines += [
        "",
        "* NOISE SENSES",
        "* Noiseless sources that read each block's output current per side.",
        "bsota sota 0 v = 0.5 * (i(vaop) - i(vaon))",
        "bsgm sgm 0 v = 0.5 * (i(vgop) - i(vgon))",
        f"bsneg sneg 0 v = 0.5 * ({negr_sum})",
        "",
    ]
    lines.append(blocks_control(cells, records))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def set_codes(code):
    """The blocks' code lines, and the fixture's code pins and load copy, as the f0 bench sets them."""
    text = []
    for bit in range(3):
        level = code_level(code, bit)
        text.append(f"alter von{bit} dc = {'$supply' if level else '0'}")
        text.append(f"alter vonb{bit} dc = {'0' if level else '$supply'}")
        text.append(f"alter vfc{bit} dc = {'$supply' if level else '0'}")
        text.append(f"alter @elg{bit}[gain] = {level}")
    return "\n".join(text) + "\n"


def blocks_control(cells, records=False):
    ac_vectors = [
        "let vda = v(aip) - v(ain)",
        "let vdb = v(bop) - v(bon)",
        "let vdg = v(sp) - v(sn)",
        "let vdh = v(hop) - v(hon)",
        "let ota_g = (i(vaop) - i(vaon)) / 2 / vda",
        "let ota_yin = (i(vaip) - i(vain)) / 2 / vda",
        "let ota_yout = -(i(vbop) - i(vbon)) / 2 / vdb",
        "let ota_yrev = (i(vbip) - i(vbin)) / 2 / vdb",
        "let gin = (i(vgop) - i(vgon)) / 2 / vdg",
        "let gin_yout = -(i(vhop) - i(vhon)) / 2 / vdh",
        "let c_int = (i(vintp) - i(vintn)) / 2 / (v(intpt) - v(intnt))",
        "let c_out = (i(voutp) - i(voutn)) / 2 / (v(outpt) - v(outnt))",
        "let y_load = (i(vlop) - i(vlon)) / 2 / (v(outp) - v(outn))",
    ]
    names = "ota_g ota_yin ota_yout ota_yrev gin gin_yout c_int c_out y_load"
    negr_vectors = ["let vdn = v(np) - v(nn)"]
    negr_names = []
    for index in range(len(cells)):
        for state in ("on", "off"):
            tag = f"{state}{index}"
            negr_vectors.append(f"let y_{tag} = (i(v{tag}p) - i(v{tag}n)) / 2 / vdn")
            negr_names.append(f"y_{tag}")
    dc_vectors = [
        "let ota_v = v(aip) - v(ain)",
        "let ota_i = (i(vaop) - i(vaon)) / 2",
        "let gin_v = v(sp) - v(sn)",
        "let gin_i = (i(vgop) - i(vgon)) / 2",
        "let negr_v = v(np) - v(nn)",
    ]
    dc_names = ["ota_v", "ota_i", "gin_v", "gin_i", "negr_v"]
    for index in range(len(cells)):
        dc_vectors.append(f"let i_on{index} = (i(von{index}p) - i(von{index}n)) / 2")
        dc_names.append(f"i_on{index}")

    text = [control_header()]
    for code in CODES:
        text.append(f"* FREQUENCY CODE {code}\n")
        text.append(set_codes(code))
        text.append(f"ac {BLOCK_SWEEP}\n")
        text.append("\n".join(ac_vectors) + "\n")
        text.append(f"wrdata blocks_fc{code}.dat {names}\n")
        if code == DETAIL_CODE:
            text.append("\n".join(negr_vectors) + "\n")
            text.append(f"wrdata negr_cells.dat {' '.join(negr_names)}\n")
            text.append(f"dc vmd {DC_SWEEP[0]} {DC_SWEEP[1]} {DC_SWEEP[2]}\n")
            text.append("\n".join(dc_vectors) + "\n")
            text.append(f"wrdata dc_fc{code}.dat {' '.join(dc_names)}\n")
            for sense, name in (("sota", "ota"), ("sgm", "gin"), ("sneg", "negr")):
                text.append(f"noise v({sense}) vmd {BLOCK_SWEEP}\n")
                text.append("setplot previous\n")
                text.append(f"wrdata noise_{name}.dat onoise_spectrum\n")
            text.append(cm_sweeps(cells))
    if records:
        text.append(record_sweeps(dc_vectors, dc_names))
    text.append("echo \"blocks done\" > blocks.done\n")
    text.append(".endc")
    return "".join(text)


def record_sweeps(dc_vectors, dc_names):
    """The DC curves at each of RECORD_CODES into dc_records_fcN.dat. Two tones of 100 mV each swing the tank nodes
    past 300 mV and gm_in's input to about 400 mV in compression, past the detail code's sweeps, so vmd and negr's
    share of it are both raised here."""
    text = ["* RECORDS\n",
            f"alter @enp[gain] = {RECORD_NEGR_GAIN / 2}\n",
            f"alter @enn[gain] = {-RECORD_NEGR_GAIN / 2}\n"]
    for code in RECORD_CODES:
        text.append(set_codes(code))
        text.append(f"dc vmd {RECORD_SWEEP[0]} {RECORD_SWEEP[1]} {RECORD_SWEEP[2]}\n")
        text.append("\n".join(dc_vectors) + "\n")
        text.append(f"wrdata dc_records_fc{code}.dat {' '.join(dc_names)}\n")
    return "".join(text)


def cm_sweeps(cells):
    """Each block's small-signal current at a small differential input against the common mode of its ports:
    first the OTA's outputs with gm_in's outputs and negr's nodes, then the OTA's inputs alone. The sweeps run
    from CM_LOW to the supply as offsets from the hold level."""
    currents = " ".join(f"i_on{index}" for index in range(len(cells)))
    cell_vectors = "\n".join(f"let i_on{index} = (i(von{index}p) - i(von{index}n)) / 2"
                             for index in range(len(cells)))
    return (f"op\n"
            f"let low = {CM_LOW} - v(cm0)\n"
            f"let high = $supply - v(cm0)\n"
            f"set low = \"$&low\"\n"
            f"set high = \"$&high\"\n"
            f"alter vmd dc = {CM_OFFSET}\n"
            f"dc vcmo $low $high {CM_STEP}\n"
            f"let level = v(cm)\n"
            f"let ota_i = (i(vaop) - i(vaon)) / 2\n"
            f"let gin_i = (i(vgop) - i(vgon)) / 2\n"
            f"{cell_vectors}\n"
            f"wrdata cm_outputs.dat level ota_i gin_i {currents}\n"
            f"dc vcmi $low $high {CM_STEP}\n"
            f"let level = v(cmi)\n"
            f"let ota_i = (i(vaop) - i(vaon)) / 2\n"
            f"wrdata cm_inputs.dat level ota_i\n"
            f"alter vmd dc = 0\n")


# BIQUAD DECK

def biquad_deck(corner, pdk_root):
    """The whole biquad as the f0 and noise benches run it, at DETAIL_CODE and DETAIL_Q_CODE."""
    cells_path = os.path.join(corner.directory, "standard_cells.spice")
    with open(cells_path, "w") as handle:
        handle.write(standard_cells(pdk_root))
    lines = [
        "model: the transistor biquad for comparison",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {BIQUAD}",
        f".include {cells_path}",
        f".include {FIXTURE}",
        "xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad",
        f".param fcode={DETAIL_CODE} qcode={DETAIL_Q_CODE}",
        "",
        "* INPUT",
        "ven ens 0 {vdd}",
        f"vcm icm 0 {INPUT_CM}",
        "vid id 0 dc 0 ac 1",
        "eip sp icm id 0 0.5",
        "ein sn icm id 0 -0.5",
        "",
        control_header(),
        f"ac {BIQUAD_SWEEP}",
        "let h = v(outp) - v(outn)",
        "wrdata biquad_ac.dat h",
        f"noise v(outp,outn) vid {BIQUAD_SWEEP}",
        "setplot previous",
        "wrdata biquad_noise.dat onoise_spectrum",
        "echo \"biquad done\" > biquad.done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# START DECK

START_NODES = {"intp": "intp", "intn": "intn", "outp": "outp", "outn": "outn", "vlg2": "vlg2", "vbn": "vbn",
               "vbr": "vbr", "vbc": "vbc", "vbq": "vbq", "vcmref": "vcmref"}
T_ENABLE = 200e-9
START_STOP = 2.2e-6
START_STEP = 1e-8            # the CM moves over tens of ns and the record holds no tone
CM_SWEEP = "dec 10 1e4 1e9"
PROBE_DRAIN = 0.4


def enable_source(name, node, high_when_on):
    """An enable line as ctrl drives it: power-down until T_ENABLE, then a 1 ns edge. A DC source in series
    (NAME_ac) lifts the line to its enabled level for the ac runs, so that no reset is needed between them and
    the transient."""
    low, high = ("{vdd}", "0") if not high_when_on else ("0", "{vdd}")
    edge = T_ENABLE + 1e-9
    return (f"{name} {node} {node}_ac pwl(0 {low} {T_ENABLE:.4g} {low} {edge:.4g} {high})\n"
            f"{name}_ac {node}_ac 0 dc 0")


def enabled(lines, on):
    """alter lines that put every enable line at its enabled level (on) or back on its PWL alone."""
    text = []
    for name, high_when_on in lines:
        level = ("$supply" if high_when_on else "-$supply") if on else "0"
        text.append(f"alter {name}_ac dc = {level}")
    return text


def start_deck(corner, capacitors=None):
    """The common mode of both tank nodes from enable. Every block sits on its node as in the biquad, but each
    OTA's two inputs are driven together with the CM of the other node: the CM loops run through both OTAs as in
    the tank, while the differential tank is open and carries no tone. The CM loop of node out is broken at its
    CMFB output for Tian's probe."""
    capacitors = grounded_capacitors() if capacitors is None else capacitors
    lines = [
        "model: common-mode start of the tank",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {FIXTURE}",
        f".param fcode={DETAIL_CODE} qcode={DETAIL_Q_CODE}",
        "ven ens 0 0",
        "",
        "* ENABLE",
        enable_source("vpd", "pd", False),
        enable_source("vpdb", "pdb", True),
    ]
    switched = [("vpd", False), ("vpdb", True)]
    for bit in range(3):
        for prefix, code in (("on", DETAIL_CODE), ("qon", DETAIL_Q_CODE)):
            if code_level(code, bit):
                lines += [enable_source(f"v{prefix}{bit}", f"{prefix}{bit}", True),
                          enable_source(f"v{prefix}b{bit}", f"{prefix}b{bit}", False)]
                switched += [(f"v{prefix}{bit}", True), (f"v{prefix}b{bit}", False)]
            else:
                lines += [f"v{prefix}{bit} {prefix}{bit} 0 0", f"v{prefix}b{bit} {prefix}b{bit} 0 {{vdd}}"]
    codes = "on0 on1 on2 onb0 onb1 onb2"
    q_codes = "qon0 qon1 qon2 qonb0 qonb1 qonb2"
    lines += [
        "",
        "* BIAS AND INPUT",
        "xbias vdd 0 iref pd pdb vbn vbr vbc vbq vcmref bias",
        f"vsp sp 0 {INPUT_CM}",
        f"vsn sn 0 {INPUT_CM}",
        "",
        "* CM OF EACH NODE",
        "bcm_int cm_int 0 v = (v(intp) + v(intn)) / 2",
        "bcm_out cm_out 0 v = (v(outp) + v(outn)) / 2",
        "",
        "* NODE INT",
        "* Each block's ground goes through its own source, so that its current is read.",
        f"xota1 vdd s_ota1 cm_out cm_out intp intn vbn vbc vcmref pdb cmo1 cmo1 {codes} ota",
        "vs_ota1 s_ota1 0 0",
        f"xnegr1 vdd s_negr1 intp intn vbq vbr {codes} {q_codes} negr",
        "vs_negr1 s_negr1 0 0",
        "",
        "* NODE OUT",
        f"xota2 vdd s_ota2 cm_int cm_int outn outp vbn vbc vcmref pdb cmo2 vlg2 {codes} ota",
        "vs_ota2 s_ota2 0 0",
        "vprobe cmo2 vlg2 dc 0 ac 0",
        "iprobe 0 cmo2 dc 0 ac 0",
        f"xnegr2 vdd s_negr2 outp outn vbq vbr {codes} {q_codes} negr",
        "vs_negr2 s_negr2 0 0",
        f"xgm vdd s_gm inp inn outp outn vbn pdb vlg2 {codes} gm_in",
        "vs_gm s_gm 0 0",
        "",
        "* TAIL PROBES",
        "* A cell tail on vbn and a negr damping tail on vbq, drains held, tell how far each bias line has come up.",
        "xprobe_n probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=18 L=2.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58",
        f"vprobe_n probe_n 0 {PROBE_DRAIN}",
        "xprobe_q probe_q vbq 0 0 sky130_fd_pr__nfet_01v8 W=3.058 L=4 nf=1 ad=0.887 as=0.887 pd=6.696 ps=6.696",
        f"vprobe_q probe_q 0 {PROBE_DRAIN}",
        "",
        "* CAPACITORS OF BIQUAD_CORE",
    ]
    for element, node, model, parameters in capacitors:
        if node in START_NODES:
            lines.append(capacitor_line("core", element, START_NODES[node], model, parameters))
    lines += [
        "",
        control_header(),
        "* CM LOOP OF NODE OUT, ENABLED",
        *enabled(switched, True),
        "alter @vprobe[acmag] = 1",
        f"ac {CM_SWEEP}",
        "let vx = v(cmo2)",
        "let iv = i(vprobe)",
        "wrdata cm_v.dat vx iv",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        f"ac {CM_SWEEP}",
        "let vx = v(cmo2)",
        "let iv = i(vprobe)",
        "wrdata cm_i.dat vx iv",
        "alter @iprobe[acmag] = 0",
        "",
        "* START FROM POWER-DOWN",
        *enabled(switched, False),
        "save cm_out cm_int vbn vprobe_n#branch vprobe_q#branch vs_ota1#branch vs_ota2#branch vs_negr1#branch "
        "vs_negr2#branch vs_gm#branch",
        f"tran {START_STEP:.4g} {START_STOP:.4g}",
        "let out_cm = v(cm_out)",
        "let int_cm = v(cm_int)",
        "let bias_n = v(vbn)",
        "let tail_n = -i(vprobe_n)",
        "let tail_q = -i(vprobe_q)",
        "let i_ota1 = -i(vs_ota1)",
        "let i_ota2 = -i(vs_ota2)",
        "let i_negr1 = -i(vs_negr1)",
        "let i_negr2 = -i(vs_negr2)",
        "let i_gm = -i(vs_gm)",
        "wrdata start.dat out_cm int_cm bias_n tail_n tail_q i_ota1 i_ota2 i_negr1 i_negr2 i_gm",
        "echo \"start done\" > start.done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
