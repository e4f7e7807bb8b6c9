"""Timing of the whole-circuit decks in benches/, and the drift bench's decks, written at run time."""

from .stimulus import CYCLES, FIRST_LOAD, Conversion, Schedule, back_to_back, clock_sources, logic_sources, number

TEN_MHZ, TWENTY_MHZ = 100e-9, 50e-9
SIXTEEN = ((0, 0), (1, 0), (0, 1), (1, 1), (0, 2), (1, 2), (0, 63), (1, 63),
           (0, 64), (1, 64), (0, 127), (1, 127), (0, 128), (1, 128), (0, 255), (1, 255))
STEPS = ((1, 255), (0, 255), (1, 255), (0, 128), (0, 255), (1, 128))
# the last step is loaded once more at the fast rate, so that its hold interval ends as one at that rate does
REPEAT = ((1, 128),)
REFERENCES = ((0, 255), (1, 255), (0, 128), (1, 128))
DRIFT_CODES = ((0, 0), (0, 255), (0, 0), (1, 255))

# the drift decks' temperature sense: a current into the kit's Rparasitic (resistors_mod.lib), whose
# value follows 1 + TC1 (T - TNOM) with res_rpara = 1 at every resistor corner
SENSE_CURRENT = 1e-6
SENSE_RESISTANCE = 1e6
SENSE_TC1 = 3.53e-3
SENSE_TNOM = 27.0

# held outputs are read 1.88 us after their load, 20 ns before the next hold gate closes,
# and references 100 ns after their 1.0 us
LATE = 1.88e-6
REFERENCE_READ = 100e-9

# settle: one slot of ten 10 MHz cycles a code from FIRST_LOAD. A slot of None leaves load low, so the
# sequencer refreshes the code written before it. The three judged steps are each refreshed REFRESHES
# times, and each code is also written right after itself as its reference.
REFRESHES = 4
SLOT = CYCLES * TEN_MHZ
REFRESHED = (None,) * REFRESHES
SETTLE_SLOTS = ((1, 255), (0, 255), *REFRESHED, (1, 255), *REFRESHED, (0, 0), *REFRESHED,
                (0, 0), (0, 255), (0, 255), (1, 128), (1, 128), (0, 255), (0, 0), (1, 255), (1, 255),
                (0, 128), (0, 128), (1, 255), (0, 31), (0, 31), (0, 255), (0, 31))
# each run stops about 95 ns after the hold gate that ends its last interval closes, the refresh's
# after slot 31 in the full run and slot 16's with judged_only=1
SETTLE_STOP = 33.5e-6
JUDGED_STOP = 17.5e-6

# reset_hold: rst_n falls inside the tracking window of the last conversion and rises a few edges later
RESET_FALL = 930e-9
RESET_RISE = 4.85e-6


def slotted(codes, stop):
    """A 10 MHz write of each code in its own slot; None slots hold no write."""
    writes = [Conversion(code, FIRST_LOAD + slot * SLOT, TEN_MHZ) for slot, code in enumerate(codes) if code is not None]
    return Schedule(tuple(writes), stop)


def slot_of(conversion):
    return round((conversion.load - FIRST_LOAD) / SLOT)


SCHEDULES = {
    "codes": back_to_back([(TEN_MHZ, SIXTEEN)], 17.4e-6),
    "settle": slotted(SETTLE_SLOTS, SETTLE_STOP),
    "settle_fast": back_to_back([(TWENTY_MHZ, STEPS + REPEAT), (TEN_MHZ, REFERENCES)], 8.12e-6, release=137.5e-9),
    "offset": back_to_back([(TEN_MHZ, [(0, 0)])], 1.42e-6, first_load=400e-9, release=50e-9),
    "supply": back_to_back([(TEN_MHZ, [(0, 255), (1, 128), (0, 64), (1, 255)])], 4.51e-6),
    "reset_hold": back_to_back([(TEN_MHZ, [(1, 255), (0, 255), (1, 255), (0, 255)])], 6.13e-6),
    "drift": back_to_back([(TEN_MHZ, DRIFT_CODES)], 5.39e-6),
}

DRIFT_DECK = """wincyc drift point at {vdd} V and {temp} C

{header}
.include "{netlist}"
{top}

* supply through the supply bench's grid resistance to the pin and its decoupling, without the
* bond wire, whose ringing is that bench's subject, so that vdd is read after a real drop
vsupply vdd_source 0 pwl(0 0 50n {{vdd}})
rgrid vdd_source vdd 2
cdecouple vdd 0 20p
vvm vm_drive 0 {{vm}}
rvm vm_drive vm 200
cvm vm 0 20p
vvmp vmp_drive 0 {{vmp}}
rvmp vmp_drive vmp 200
cvmp vmp 0 20p
vvsum vsum_drive 0 {{vsum}}
rvsum vsum_drive vsum 200
cvsum vsum 0 20p

xdut vdd 0 vm vmp vsum clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 code8 busy vout wincyc
cregulator vout 0 1p
cbusy busy 0 10f

{sources}
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
{code_resistors}

* temperature sense, outside the circuit
itsense 0 tsense {sense_current}
xtsense tsense 0 Rparasitic r={sense_resistance}

.save v(vout) v(vdd) i(vsupply) v(tsense)
.tran 0.5n {stop} uic
{measures}
.meas tran vdd_mean avg v(vdd) from={start} to={stop}
.meas tran tsense_v avg v(tsense) from={start} to={stop}
.meas tran supply_mean avg i(vsupply) from={start} to={end}
.meas tran idd_ua param='-supply_mean*1e6'

.end
"""


def drift_measures(schedule):
    """One held output a conversion, read late in its hold interval."""
    return [f".meas tran held_{index} find v(vout) at={number(conversion.load + LATE)}"
            for index, conversion in enumerate(schedule.conversions)]


def drift_deck(header, netlist, top, vdd, temp):
    schedule = SCHEDULES["drift"]
    return DRIFT_DECK.format(
        vdd=vdd, temp=temp, header=header, netlist=netlist, top=top,
        sources="\n".join(clock_sources(schedule) + logic_sources(schedule)),
        code_resistors="\n".join(f"rcode{position} code{position}_drive code{position} 100" for position in range(9)),
        sense_current=f"{SENSE_CURRENT:g}", sense_resistance=f"{SENSE_RESISTANCE:g}",
        stop=number(schedule.stop), start=number(schedule.conversions[1].load),
        end=number(schedule.conversions[-1].held_from), measures="\n".join(drift_measures(schedule)))
