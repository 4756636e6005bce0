"""SKY130 model header for plain ngspice decks outside signoff."""
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "typical", 1.8, 27),
    "ss_cold": ("ss", "high", "high", 1.62, 0),
    "ff_hot": ("ff", "low", "low", 1.98, 70),
}


def header(corner):
    process, rescap, rescap_name, vdd, temp = CORNERS[corner]
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    lines = [f"* models at {corner}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for part in (f"parameters_fet_{process}", f"parameters_res_{rescap}", f"parameters_cap_{rescap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {root}/continuous/{part}.spice")
    lines.append(f".include {root}/corners/{process}.spice")
    lines.append(f".include {root}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {root}/rescap/res_{rescap_name}__cap_{rescap_name}.spice")
    lines.append(f".include {root}/rescap/res_{rescap_name}__cap_{rescap_name}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "tt"))
