#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>

#include "Vdac_ctrl.h"
#include "verilated.h"

namespace {

constexpr unsigned CODES = 1024;
constexpr long RANDOM_CYCLES = 200000;
constexpr unsigned RANDOM_SEED = 20240611;
constexpr long REPORTED = 20;  // failed checks printed in full, the rest only counted

// REFERENCE MODEL
struct Lines {
  uint16_t seg_a = 0;  // line k in bit k - 1
  uint16_t seg_b = 0;
  uint8_t bit_a = 0;
  uint8_t bit_b = 0;
  bool on = false;
  bool out_hiz = false;
};

// Off, the register holds no code: every select and on are 0, and out_hiz follows hiz.
Lines decode(unsigned code, bool low_range, bool en, bool hiz) {
  Lines lines;
  if (!en) {
    lines.out_hiz = hiz;
    return lines;
  }
  lines.on = true;
  lines.seg_a = static_cast<uint16_t>((1u << (code >> 6)) - 1);
  lines.bit_a = static_cast<uint8_t>(code % 64);
  if (!low_range) {
    lines.seg_b = lines.seg_a;
    lines.bit_b = lines.bit_a;
  }
  return lines;
}

struct Inputs {
  bool clk = false;
  bool rst_n = true;
  bool en = false;
  bool low_range = false;
  bool hiz = false;
  unsigned code = 0;
};

// The pin's three states, as the registered lines give them
enum PinState { HELD, HIGH_IMPEDANCE, DRIVEN, PIN_STATES };

PinState pin_state(const Lines& lines) {
  if (lines.on) return DRIVEN;
  return lines.out_hiz ? HIGH_IMPEDANCE : HELD;
}

const char* const PIN_STATE_NAMES[PIN_STATES] = {"held", "high impedance", "driven"};

// en and hiz of a closed walk through every move between two pin states
struct WalkStep {
  bool en;
  bool hiz;
};

constexpr WalkStep PIN_WALK[] = {{false, false}, {false, true}, {true, false}, {true, true},
                                 {false, false}, {true, true},  {true, false}, {false, true}};
constexpr unsigned PIN_WALK_STEPS = sizeof(PIN_WALK) / sizeof(PIN_WALK[0]);

// BENCH
class Bench {
 public:
  Bench() : context(new VerilatedContext), dut(new Vdac_ctrl(context.get())) {
    drive(inputs);
  }

  ~Bench() { dut->final(); }

  void phase(const char* name, bool random = false) {
    phase_name = name;
    in_random = random;
  }

  void set_code(unsigned code) {
    Inputs next = inputs;
    next.code = code;
    apply(next);
  }

  void set_range(bool low_range) {
    Inputs next = inputs;
    next.low_range = low_range;
    apply(next);
  }

  void set_en(bool en) {
    Inputs next = inputs;
    next.en = en;
    apply(next);
  }

  void set_hiz(bool hiz) {
    Inputs next = inputs;
    next.hiz = hiz;
    apply(next);
  }

  void set_reset(bool asserted) {
    Inputs next = inputs;
    next.rst_n = !asserted;
    apply(next);
  }

  // Release of the reset with en moved in the same step.
  void release_with_en(bool en) {
    Inputs next = inputs;
    next.rst_n = true;
    next.en = en;
    apply(next);
  }

  void rise() {
    Inputs next = inputs;
    next.clk = true;
    apply(next);
  }

  void fall() {
    Inputs next = inputs;
    next.clk = false;
    apply(next);
  }

  void cycle() {
    rise();
    fall();
  }

  const Inputs& now() const { return inputs; }
  long failures() const { return mismatches; }

  // Every target of the run must be reached before a count is printed.
  bool covered() const {
    bool complete = true;
    for (unsigned code = 0; code < CODES; ++code) {
      if (!loaded[0][code] || !loaded[1][code]) {
        std::printf("error: code %u was not loaded in both ranges\n", code);
        complete = false;
      }
      if (!range_raised[code] || !range_lowered[code]) {
        std::printf("error: code %u did not change range in both directions\n", code);
        complete = false;
      }
      for (int range = 0; range < 2; ++range) {
        if (!turned_on[range][code] || !turned_off[range][code]) {
          std::printf("error: code %u did not turn on and off through en in range %d\n", code, range);
          complete = false;
        }
      }
    }
    if (resets_while_on < 100 || resets_in_high_clock < 20 || resets_in_low_clock < 20 || loads_after_release < 100) {
      std::printf("error: %ld resets while on, %ld in high clock, %ld in low clock, %ld first loads after release\n",
                  resets_while_on, resets_in_high_clock, resets_in_low_clock, loads_after_release);
      complete = false;
    }
    if (held_checks_with_en < 100 || released_checks_with_en < 100 || edges_in_reset_with_en < 100) {
      std::printf("error: %ld checks in reset and %ld after its release with en = 1, %ld clock edges in reset with en = 1\n",
                  held_checks_with_en, released_checks_with_en, edges_in_reset_with_en);
      complete = false;
    }
    if (en_rises_in_reset < 50 || en_falls_in_reset < 50 || en_rises_at_release < 20 ||
        en_falls_at_release < 20 || first_edges_off < 20) {
      std::printf("error: en %ld up and %ld down in reset, %ld up and %ld down at the release, "
                  "%ld first edges off after release\n",
                  en_rises_in_reset, en_falls_in_reset, en_rises_at_release, en_falls_at_release,
                  first_edges_off);
      complete = false;
    }
    if (random_en_changes < 20000 || random_turn_ons < 5000 || random_turn_offs < 5000) {
      std::printf("error: %ld changes of en, %ld turn-ons and %ld turn-offs in the random sequence\n", random_en_changes,
                  random_turn_ons, random_turn_offs);
      complete = false;
    }
    for (int from = 0; from < PIN_STATES; ++from) {
      for (int to = 0; to < PIN_STATES; ++to) {
        if (from == to) continue;
        if (moves[from][to] - random_moves[from][to] < 50 || random_moves[from][to] < 2000) {
          std::printf("error: %ld moves from %s to %s, %ld of them in the random sequence\n", moves[from][to],
                      PIN_STATE_NAMES[from], PIN_STATE_NAMES[to], random_moves[from][to]);
          complete = false;
        }
      }
    }
    if (hiz_changes_while_on < 5000 || edges_in_reset_with_hiz < 500 || resets_in_high_impedance < 200 ||
        first_edges_high_impedance < 100) {
      std::printf("error: %ld changes of hiz registered while on, %ld clock edges in reset with hiz = 1 and en = 0, "
                  "%ld resets in high impedance, %ld first edges into high impedance after release\n",
                  hiz_changes_while_on, edges_in_reset_with_hiz, resets_in_high_impedance,
                  first_edges_high_impedance);
      complete = false;
    }
    if (random_cycles != RANDOM_CYCLES) {
      std::printf("error: %ld random cycles of %ld\n", random_cycles, RANDOM_CYCLES);
      complete = false;
    }
    if (complete) {
      std::printf("%ld checks, %ld resets while on (%ld in high clock), %ld first loads after release\n", checks,
                  resets_while_on, resets_in_high_clock, loads_after_release);
      std::printf("%ld clock edges in reset with en = 1, en %ld up and %ld down at the release, "
                  "%ld changes of en in the random sequence\n",
                  edges_in_reset_with_en, en_rises_at_release, en_falls_at_release, random_en_changes);
      std::printf("%ld moves into high impedance, %ld out of it, %ld clock edges in reset with hiz = 1 and en = 0, "
                  "%ld resets in high impedance\n",
                  moves[HELD][HIGH_IMPEDANCE] + moves[DRIVEN][HIGH_IMPEDANCE],
                  moves[HIGH_IMPEDANCE][HELD] + moves[HIGH_IMPEDANCE][DRIVEN], edges_in_reset_with_hiz,
                  resets_in_high_impedance);
    }
    return complete;
  }

  void count_random_cycle() { ++random_cycles; }

 private:
  static bool nonzero(const Lines& lines) {
    return lines.seg_a || lines.seg_b || lines.bit_a || lines.bit_b || lines.on || lines.out_hiz;
  }

  void drive(const Inputs& next) {
    dut->clk = next.clk;
    dut->rst_n = next.rst_n;
    dut->en = next.en;
    dut->low_range = next.low_range;
    dut->hiz = next.hiz;
    dut->code = next.code;
    dut->eval();
  }

  void count_input_changes(const Inputs& next) {
    bool asserting = !next.rst_n && inputs.rst_n;
    bool releasing = next.rst_n && !inputs.rst_n;
    bool en_changed = next.en != inputs.en;
    if (asserting) {
      if (expected.on) ++resets_while_on;
      if (expected.out_hiz) ++resets_in_high_impedance;
      if (inputs.clk) ++resets_in_high_clock;
      else ++resets_in_low_clock;
    }
    if (releasing) {
      released = true;
      if (en_changed && next.en) ++en_rises_at_release;
      if (en_changed && !next.en) ++en_falls_at_release;
    }
    if (en_changed && !next.rst_n && !inputs.rst_n) {
      if (next.en) ++en_rises_in_reset;
      else ++en_falls_in_reset;
    }
    if (en_changed && in_random) ++random_en_changes;
    if (next.clk && !inputs.clk && !next.rst_n && next.en && next.code) ++edges_in_reset_with_en;
    if (next.clk && !inputs.clk && !next.rst_n && !next.en && next.hiz) ++edges_in_reset_with_hiz;
  }

  void apply(const Inputs& next) {
    bool edge = next.clk && !inputs.clk;
    bool first_load = false;
    count_input_changes(next);
    if (!next.rst_n) {
      expected = Lines{};
      known = true;
    } else if (edge && known) {
      Lines loaded_lines = decode(next.code, next.low_range, next.en, next.hiz);
      PinState from = pin_state(expected);
      PinState to = pin_state(loaded_lines);
      ++moves[from][to];
      if (in_random) ++random_moves[from][to];
      if (from == DRIVEN && to == DRIVEN && next.hiz != last_hiz) ++hiz_changes_while_on;
      if (next.en) loaded[next.low_range][next.code] = true;
      if (expected.on && next.en && next.code == last_code && next.low_range != last_range && !released) {
        if (next.low_range) range_raised[next.code] = true;
        else range_lowered[next.code] = true;
      }
      if (loaded_lines.on && !expected.on) {
        turned_on[next.low_range][next.code] = true;
        if (in_random) ++random_turn_ons;
      }
      if (!loaded_lines.on && expected.on) {
        turned_off[last_range][last_code] = true;
        if (in_random) ++random_turn_offs;
      }
      first_load = released && nonzero(loaded_lines);
      if (released && !next.en) ++first_edges_off;
      if (released && !next.en && next.hiz) ++first_edges_high_impedance;
      expected = loaded_lines;
      last_code = next.code;
      last_range = next.low_range;
      last_hiz = next.hiz;
      released = false;
    }
    inputs = next;
    drive(next);
    if (known) compare();
    if (first_load) ++loads_after_release;
    if (known && next.en && next.code) {
      if (!next.rst_n) ++held_checks_with_en;
      else if (released) ++released_checks_with_en;
    }
  }

  void compare() {
    Lines got;
    got.seg_a = dut->seg_a;
    got.seg_b = dut->seg_b;
    got.bit_a = dut->bit_a;
    got.bit_b = dut->bit_b;
    got.on = dut->on;
    got.out_hiz = dut->out_hiz;
    int wrong = __builtin_popcount((got.seg_a ^ expected.seg_a) & 0x7fff) +
                __builtin_popcount((got.seg_b ^ expected.seg_b) & 0x7fff) +
                __builtin_popcount((got.bit_a ^ expected.bit_a) & 0x3f) +
                __builtin_popcount((got.bit_b ^ expected.bit_b) & 0x3f) + (got.on != expected.on) +
                (got.out_hiz != expected.out_hiz);
    ++checks;
    if (!wrong) return;
    if (++failed_checks <= REPORTED)
      std::printf("mismatch in %s at check %ld: inputs code %u low_range %d hiz %d en %d rst_n %d clk %d, "
                  "seg_a %04x/%04x seg_b %04x/%04x bit_a %02x/%02x bit_b %02x/%02x on %d/%d out_hiz %d/%d "
                  "(got/expected)\n",
                  phase_name.c_str(), checks, inputs.code, inputs.low_range, inputs.hiz, inputs.en, inputs.rst_n,
                  inputs.clk, got.seg_a, expected.seg_a, got.seg_b, expected.seg_b, got.bit_a, expected.bit_a,
                  got.bit_b, expected.bit_b, got.on, expected.on, got.out_hiz, expected.out_hiz);
    mismatches += wrong;
  }

  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vdac_ctrl> dut;
  Inputs inputs;
  Lines expected;
  bool known = false;  // the register holds no modelled value until the first reset
  std::string phase_name = "start";
  bool in_random = false;
  long checks = 0;
  long mismatches = 0;
  long failed_checks = 0;

  // Coverage
  bool loaded[2][CODES] = {};
  bool range_raised[CODES] = {};
  bool range_lowered[CODES] = {};
  bool turned_on[2][CODES] = {};   // en's rising edge registered at this code
  bool turned_off[2][CODES] = {};  // en's falling edge registered while this code was on
  unsigned last_code = CODES;
  bool last_range = false;
  bool last_hiz = false;
  bool released = false;
  long resets_in_high_clock = 0;
  long resets_in_low_clock = 0;
  long loads_after_release = 0;
  long resets_while_on = 0;
  long held_checks_with_en = 0;
  long released_checks_with_en = 0;
  long edges_in_reset_with_en = 0;
  long en_rises_in_reset = 0;
  long en_falls_in_reset = 0;
  long en_rises_at_release = 0;
  long en_falls_at_release = 0;
  long first_edges_off = 0;
  long random_en_changes = 0;
  long random_turn_ons = 0;
  long random_turn_offs = 0;
  long random_cycles = 0;
  long moves[PIN_STATES][PIN_STATES] = {};  // pin state before and after each registered edge
  long random_moves[PIN_STATES][PIN_STATES] = {};
  long hiz_changes_while_on = 0;
  long edges_in_reset_with_hiz = 0;
  long resets_in_high_impedance = 0;
  long first_edges_high_impedance = 0;
};

// A reset pulse in the middle of a run of codes. The outputs must clear on the assertion itself, stay clear
// through changes of en and hiz, clock edges and the release, and follow the code, en and hiz again on the first
// edge after the release.
void reset_pulse(Bench& bench, bool in_high_clock, unsigned code_after, bool range_after, bool en_held,
                 bool en_after, bool hiz_after) {
  if (in_high_clock) bench.rise();
  bench.set_reset(true);
  if (in_high_clock) bench.fall();
  bench.set_en(!bench.now().en);
  bench.set_hiz(true);
  bench.cycle();
  bench.set_code(code_after);
  bench.set_en(true);
  bench.cycle();
  bench.set_range(range_after);
  bench.set_en(en_held);
  bench.set_hiz(hiz_after);
  bench.release_with_en(en_after);
  bench.set_code(code_after ^ 0x3ff);
  bench.set_code(code_after);
  bench.cycle();
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Bench bench;

  // POWER-UP RESET
  // hiz, then en and a code are set while reset is held, so that a register that ignored reset would show.
  bench.phase("power-up reset");
  bench.set_reset(true);
  bench.set_hiz(true);
  bench.cycle();
  bench.set_en(true);
  bench.set_code(CODES - 1);
  bench.cycle();
  bench.release_with_en(true);
  bench.set_code(0);

  // EVERY CODE IN BOTH RANGES
  for (bool low_range : {false, true}) {
    bench.phase(low_range ? "code sweep, low range" : "code sweep, high range");
    bench.set_range(low_range);
    for (unsigned code = 0; code < CODES; ++code) {
      bench.set_code(code);
      bench.cycle();
    }
    for (unsigned code = CODES; code-- > 0;) {
      bench.set_code(code);
      bench.cycle();
    }
  }

  // RANGE CHANGES
  bench.phase("range changes");
  for (unsigned code = 0; code < CODES; ++code) {
    bench.set_code(code);
    for (bool low_range : {false, true, false}) {
      bench.set_range(low_range);
      bench.cycle();
    }
  }

  // EN AT EVERY CODE IN BOTH RANGES
  // The code moves while the controller is off, so each turn-on loads a new code. The high range turns off into
  // the held pin and the low range into high impedance.
  for (bool low_range : {false, true}) {
    bench.phase(low_range ? "en at every code, low range" : "en at every code, high range");
    bench.set_range(low_range);
    bench.set_hiz(low_range);
    bench.set_en(false);
    bench.cycle();
    for (unsigned code = 0; code < CODES; ++code) {
      bench.set_code(code);
      bench.set_en(true);
      bench.cycle();
      bench.set_en(false);
      bench.cycle();
    }
  }

  // PIN STATES
  // The walk makes every move among held, high impedance and driven, with hiz moving alongside en and while on.
  bench.phase("pin states");
  for (unsigned code = 0, step = 0; code < CODES; code += 3) {
    bench.set_code(code);
    bench.set_range(code % 2);
    for (int repeat = 0; repeat < 2; ++repeat, ++step) {
      const WalkStep& next = PIN_WALK[step % PIN_WALK_STEPS];
      bench.set_en(next.en);
      bench.set_hiz(next.hiz);
      bench.cycle();
    }
  }

  // RESET IN MID-SEQUENCE
  bench.phase("reset in mid-sequence");
  for (unsigned code = 1, pulse = 0; code < CODES; code += 7, ++pulse) {
    bench.set_en(true);
    bench.set_range(code % 2);
    bench.set_code(code);
    bench.cycle();
    bench.set_code(CODES - 1 - code);
    bench.cycle();
    reset_pulse(bench, code % 3 == 0, (code * 37) % CODES, code % 5 == 0, pulse % 2, pulse / 2 % 2,
                pulse / 4 % 2);
  }

  // SEEDED RANDOM SEQUENCE
  // en falls less often than it rises, so the controller is on for most of the cycles.
  bench.phase("random sequence", true);
  std::mt19937 generator(RANDOM_SEED);
  std::uniform_int_distribution<unsigned> any_code(0, CODES - 1);
  std::uniform_int_distribution<int> percent(0, 99);
  for (long cycle = 0; cycle < RANDOM_CYCLES; ++cycle) {
    bench.set_code(any_code(generator));
    if (percent(generator) < 30) bench.set_range(!bench.now().low_range);
    if (percent(generator) < (bench.now().en ? 8 : 30)) bench.set_en(!bench.now().en);
    if (percent(generator) < 25) bench.set_hiz(!bench.now().hiz);
    int draw = percent(generator);
    if (bench.now().rst_n && draw < 2) {
      bench.set_reset(true);
    } else if (!bench.now().rst_n && draw < 40) {
      if (percent(generator) < 30) bench.release_with_en(!bench.now().en);
      else bench.set_reset(false);
    }
    bench.rise();
    if (percent(generator) < 10) bench.set_code(any_code(generator));
    if (percent(generator) < 5) bench.set_range(!bench.now().low_range);
    if (percent(generator) < 3) bench.set_en(!bench.now().en);
    if (percent(generator) < 3) bench.set_hiz(!bench.now().hiz);
    if (bench.now().rst_n && percent(generator) < 1) bench.set_reset(true);
    bench.fall();
    bench.count_random_cycle();
  }

  if (!bench.covered()) return 2;
  std::printf("failures = %ld\n", bench.failures());
  return 0;
}
