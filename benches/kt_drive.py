"""Clock and controller drive of the koktail benches: one access a 20 ns cycle at 50 MHz."""

BITS = 16
WORDS = 16
PERIOD = 20e-9
FIRST_EDGE = 5e-9
HIGH = 10e-9
LAUNCH = 1.21e-9  # source edge after CLK; at 1.05 ns the arrival at the core was 1.04 to 1.05 ns after its CLK at tt, so this one aims at T_ARR
EDGE = 100e-12
SETUP = 0.1e-9  # DOUT is sampled this long before the next rising edge
INPUTS = ["ce", "we", "a0", "a1", "a2", "a3", *(f"din{bit}" for bit in range(BITS))]
# rusage items that give a run's cost: analysis time, Newton iterations and time points
COUNTS = "time traniter tranpoints accept rejected"
LAST_EDGE = 0.5e-9  # a short run's end after its last rising edge at the source


def edge(index):
    """The rising CLK edge of cycle index, at the source."""
    return FIRST_EDGE + index * PERIOD


def stop_time(cycles, after=2e-9):
    """The end of a run of uniform cycles: just after the last rising edge. A post script needs only that
    edge's crossing at the core, so LAST_EDGE is enough where nothing later is measured."""
    return edge(len(cycles) - 1) + after


def checkerboard(word, inverse=False):
    value = sum(1 << bit for bit in range(BITS) if (word + bit) % 2 == 0)
    return value ^ 0xFFFF if inverse else value


def levels(cycles):
    """{input pin: its level in each cycle}. DIN holds the last written word through reads."""
    found = {"ce": [int(kind != "idle") for kind, _, _ in cycles], "we": [int(kind == "write") for kind, _, _ in cycles]}
    for bit in range(4):
        found[f"a{bit}"] = [word >> bit & 1 for _, word, _ in cycles]
    held, data = 0, []
    for kind, _, value in cycles:
        held = value if kind == "write" else held
        data.append(held)
    for bit in range(BITS):
        found[f"din{bit}"] = [value >> bit & 1 for value in data]
    return found


def steps(levels_by_cycle, starts, launch=LAUNCH):
    """PWL points of one logic level a cycle, switching launch (LAUNCH unless given) after each rising edge."""
    points, last = [(0.0, levels_by_cycle[0])], levels_by_cycle[0]
    for index, level in enumerate(levels_by_cycle[1:], start=1):
        if level != last:
            start = starts[index] + launch
            points += [(start, last), (start + EDGE, level)]
            last = level
    return points


def clock(starts):
    """One pulse at each rising edge; the clock stays low between pulses further apart than a cycle."""
    points = [(0.0, 0)]
    for rise in starts:
        points += [(rise, 0), (rise + EDGE, 1), (rise + HIGH, 1), (rise + HIGH + EDGE, 0)]
    return points


def source(name, node, points):
    """A PWL voltage source between 0 and vdd, eight points a line."""
    words = [f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return [f"{name} {node} 0 pwl(", *(f"+ {row}" for row in rows), "+ )"]


def controller(cycles, starts=None):
    """Sources for CLK, CE, WE, A and DIN through the kit's buffers, which stand for the controller's flops.
    The rising edges are one a cycle unless starts gives them."""
    starts = starts or [edge(index) for index in range(len(cycles))]
    lines = [*source("vclk", "clk_source", clock(starts)), "xbclk clk clk_source vdd 0 sg13g2_buf_4"]
    for pin, values in levels(cycles).items():
        lines += [*source(f"v{pin}", f"{pin}_source", steps(values, starts)), f"xb{pin} {pin} {pin}_source vdd 0 sg13g2_buf_2"]
    return lines


def array_lines(suffix=""):
    """The continuation lines of the array's buses: WBL, RL, WWL, RWL and TAIL."""
    return ["+ " + " ".join(f"{net}{index}{suffix}" for index in range(BITS if net in ("wbl", "rl") else WORDS))
            for net in ("wbl", "rl", "wwl", "rwl", "tail")]


def core(name="koktail_core", supply="vdd", array_supply="vdda", suffix="", outputs=True):
    """The core, or a slice of it by name. The whole core is its periphery with the array beside it at the top
    of the deck, because signoff swaps in the extracted array and maps probes of its inner nets only there."""
    pins = ["+ " + " ".join(f"din{bit}" for bit in range(BITS))]
    if outputs:
        pins.append("+ " + " ".join(f"dout{bit}{suffix}" for bit in range(BITS)))
    if name != "koktail_core":
        return [f"xcore{suffix} clk ce we a0 a1 a2 a3", *pins, f"+ {supply} {array_supply} 0 {name}"]
    return [
        f"xcore{suffix} {supply} 0 vwl{suffix} clk ce we a0 a1 a2 a3", *pins, *array_lines(suffix),
        "+ koktail_periphery",
        f"xarray{suffix}", *array_lines(suffix), f"+ {supply} {array_supply} 0 kt_array",
        well_junction(f"vwl{suffix}"),
    ]


WELL = "../netlist/kt_vwl_well.spice"


def well_junction(node):
    """The VWL well's junction to the substrate, which Magic does not extract."""
    return f"xjvwl{node[3:]} {node} 0 kt_vwl_well"


def consumers():
    """DOUT loads: one kit buffer input on each DOUT, the buffer's output on 2 fF."""
    lines = [f"xload{bit} dout_load{bit} dout{bit} vdd 0 sg13g2_buf_1" for bit in range(BITS)]
    return lines + [f"xwload{bit} dout_load{bit} 0 cparasitic c=2f" for bit in range(BITS)]


def without(lines, names):
    """lines less the elements named, with their continuation lines."""
    kept, keep = [], True
    for line in lines:
        if not line.startswith("+"):
            keep = line.split()[0] not in names
        if keep:
            kept.append(line)
    return kept


def cell_states(words, prefix="xarray"):
    """.ic lines that set Q of every cell of the given words {word: value}."""
    return [f".ic v({prefix}.xr{word}.xc{bit}.q)={'{vdd}' if value >> bit & 1 else 0}"
            for word, value in words.items() for bit in range(BITS)]


def supplied(controls):
    """Both supplies at vdd, and the clock and controller sources given."""
    return ["* supplies", "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdd}", "", "* clock and the controller's outputs", *controls, ""]


def running(cycles, core_name="koktail_core", label="core", outputs=True):
    """Both supplies at vdd, the controller running the cycles, and the core with its consumers, if it has
    outputs."""
    return [
        *supplied(controller(cycles)),
        f"* {label} and its consumers" if outputs else f"* {label}",
        *core(core_name, outputs=outputs),
        *(consumers() if outputs else []),
    ]


def deck(title, generator, body, stop, saved, raw, include="../netlist/koktail_core.spice", max_step=0.1e-9, currents=(), checks=(),
         usage="time", well=WELL):
    """A whole transient deck: the core's include, the body, and a run that writes the saved node voltages
    and source currents. Steps stay at 0.1 ns or less, because Newton lost its way in longer ones while a
    written cell flipped at the slow, cold corners, and because longer steps let a cell that dwells at its trip
    point flip too soon. checks are control lines that run ahead of the run, and usage is what rusage prints
    after it. A body that holds the VWL well's junction gets its subcircuit from well."""
    return [
        title,
        f"* Generated by benches/{generator}; edit that script, not this file.",
        f".include {include}",
        *([f".include {well}"] if any(line.endswith(" kt_vwl_well") for line in body) else []),
        "",
        *body,
        "",
        f".tran 0.1n {stop * 1e9:.4f}n 0 {max_step * 1e9:g}n",
        ".save " + " ".join([*(f"v({name})" for name in saved), *(f"i({name})" for name in currents)]),
        "",
        ".control",
        "set num_threads=1",
        *checks,
        "run",
        f"write {raw}",
        f"rusage {usage}",
        ".endc",
        ".end",
    ]
