import os
import shutil

import numpy as np

from model import decks
from test_measure_common import case

# A synthetic result folder of the model bench, written as ngspice's wrdata writes: a tank whose blocks are
# plain conductances and capacitances, so that every figure has an answer by hand.
BLOCK_FREQ = np.logspace(5, 8, 61)
BIQUAD_FREQ = np.logspace(6, 8, 201)
C_INT, C_OUT = 1.6e-12, 1.5e-12            # per-side current over differential voltage
C_IN, C_LOAD, C_GIN = 30e-15, 120e-15, 5e-15
G_UNIT = 50e-6                             # OTA transconductance per unit of the frequency code
G_OUT, G_GIN_OUT = 2e-6, 0.4e-6
GIN = 16e-6
DAMPING, CROSS = 1.0e-6, -0.35e-6          # each negr cell when on, per unit of its slice
NOISE = {"ota": 2e-24, "gin": 1e-24, "negr": 0.5e-24}
FLOAT_V, FINAL_V, CM_TAU = 1.3, 0.95, 50e-9


def write(path, columns):
    """columns: [(name, vector)], the first the scale; a complex vector takes two columns of one name."""
    names, data = [], []
    for name, vector in columns:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            data += [vector.real, vector.imag]
        else:
            names.append(name)
            data.append(vector)
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f" {value:.8e}" for value in row) + "\n")


def cell_admittance(cell, freq):
    weight = 2 ** cell.slice
    on = (CROSS if cell.gates_crossed else DAMPING) * weight + 2j * np.pi * freq * 10e-15 * weight
    return on, 2j * np.pi * freq * 4e-15 * weight


def negr(freq, fcode, qcode):
    cells = decks.negr_cells()
    return sum(cell_admittance(cell, freq)[0 if decks.cell_is_on(cell, fcode, qcode) else 1] for cell in cells)


def code_vectors(freq, fcode, units=None):
    s = 2j * np.pi * freq
    return {"ota_g": G_UNIT * (units or {}).get(fcode, fcode) + 0 * s, "ota_yin": s * C_IN, "ota_yout": G_OUT + s * 20e-15,
            "ota_yrev": s * 2e-15, "gin": GIN + 0 * s, "gin_yout": G_GIN_OUT + s * C_GIN, "c_int": s * C_INT,
            "c_out": s * C_OUT, "y_load": s * C_LOAD}


def response(freq, fcode=4, qcode=4, scale_g=1.0):
    """H by hand from the same parts as the model puts them on the nodes."""
    v = code_vectors(freq, fcode)
    y1 = v["c_int"] + v["ota_yout"] + v["ota_yin"] + negr(freq, fcode, qcode)
    y2 = v["c_out"] + v["ota_yout"] + v["ota_yin"] + negr(freq, fcode, qcode) + v["gin_yout"] + v["y_load"]
    g = (v["ota_g"] + v["ota_yrev"]) * scale_g
    return v["gin"] * y1 / (y1 * y2 + g * g), y1, y2, g


def output_noise(freq):
    h, y1, y2, g = response(freq)
    determinant = y1 * y2 + g * g
    node1 = NOISE["ota"] + NOISE["negr"]
    node2 = node1 + NOISE["gin"]
    return np.abs(g / determinant) ** 2 * node1 + np.abs(y1 / determinant) ** 2 * node2


def results(directory, scale_g=1.0, noise_scale=1.0, units=None):
    """Write a whole result folder; the transistor biquad has its OTAs' transconductance times scale_g and its
    noise density times noise_scale. units maps a frequency code to the OTA units that it turns on, where that
    differs from the code itself."""
    os.makedirs(directory, exist_ok=True)
    cells = decks.negr_cells()
    for fcode in decks.CODES:
        vectors = code_vectors(BLOCK_FREQ, fcode, units)
        write(os.path.join(directory, f"blocks_fc{fcode}.dat"),
              [("frequency", BLOCK_FREQ)] + [(name, vectors[name]) for name in
                                             ("ota_g", "ota_yin", "ota_yout", "ota_yrev", "gin", "gin_yout",
                                              "c_int", "c_out", "y_load")])
    columns = [("frequency", BLOCK_FREQ)]
    for index, cell in enumerate(cells):
        on, off = cell_admittance(cell, BLOCK_FREQ)
        columns += [(f"y_on{index}", on), (f"y_off{index}", off)]
    write(os.path.join(directory, "negr_cells.dat"), columns)

    sweep = np.arange(-40, 41) * 0.01
    columns = [("v-sweep", sweep), ("ota_v", sweep), ("ota_i", 4 * G_UNIT * (sweep - 2 * sweep ** 3)),
               ("gin_v", sweep), ("gin_i", GIN * (sweep - 0.5 * sweep ** 3)), ("negr_v", sweep / 2)]
    for index, cell in enumerate(cells):
        weight = 2 ** cell.slice * (CROSS if cell.gates_crossed else DAMPING)
        columns.append((f"i_on{index}", weight * (sweep / 2 - 3 * (sweep / 2) ** 3)))
    write(os.path.join(directory, "dc_fc4.dat"), columns)
    for block, density in NOISE.items():
        write(os.path.join(directory, f"noise_{block}.dat"),
              [("frequency", BLOCK_FREQ), ("onoise_spectrum", np.full_like(BLOCK_FREQ, np.sqrt(density)))])

    write(os.path.join(directory, "biquad_ac.dat"),
          [("frequency", BIQUAD_FREQ), ("h", response(BIQUAD_FREQ, scale_g=scale_g)[0])])
    write(os.path.join(directory, "biquad_noise.dat"),
          [("frequency", BIQUAD_FREQ), ("onoise_spectrum", np.sqrt(noise_scale * output_noise(BIQUAD_FREQ)))])

    t = np.arange(0, 2.2e-6 + 1e-12, 2e-9)
    after = np.clip(t - decks.T_ENABLE, 0, None)
    on = np.clip(after / 10e-9, 0, 1)
    cm = np.where(t < decks.T_ENABLE, FLOAT_V, FINAL_V + (FLOAT_V - FINAL_V) * np.exp(-after / CM_TAU))
    write(os.path.join(directory, "start.dat"),
          [("time", t), ("out_cm", cm), ("int_cm", cm - 0.002), ("bias_n", 0.65 * on), ("tail_n", 12e-6 * on),
           ("tail_q", 1e-6 * on)])
    offsets = np.arange(-0.9, 0.86, 0.02)
    level = FINAL_V + offsets
    columns = [("v-sweep", offsets), ("level", level), ("ota_i", np.full_like(level, 2e-6)),
               ("gin_i", np.full_like(level, 1.6e-7))]
    columns += [(f"i_on{index}", np.full_like(level, 1e-8 * (1 + index))) for index in range(len(cells))]
    write(os.path.join(directory, "cm_outputs.dat"), columns)
    write(os.path.join(directory, "cm_inputs.dat"),
          [("v-sweep", offsets), ("level", level), ("ota_i", np.full_like(level, 2e-6))])
    shutil.copy(case("tian_unilateral_v.dat"), os.path.join(directory, "cm_v.dat"))
    shutil.copy(case("tian_unilateral_i.dat"), os.path.join(directory, "cm_i.dat"))
    return directory
