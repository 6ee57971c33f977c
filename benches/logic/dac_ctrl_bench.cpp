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
};

Lines decode(unsigned code, bool low_range) {
  Lines lines;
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
  bool low_range = false;
  unsigned code = 0;
};

// BENCH
class Bench {
 public:
  Bench() : context(new VerilatedContext), dut(new Vdac_ctrl(context.get())) {
    drive(inputs);
  }

  ~Bench() { dut->final(); }

  void phase(const char* name) { phase_name = name; }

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

  void set_reset(bool asserted) {
    Inputs next = inputs;
    next.rst_n = !asserted;
    if (asserted && inputs.rst_n) {
      if (nonzero(expected)) ++resets_with_lines;
      if (inputs.clk) ++resets_in_high_clock;
      else ++resets_in_low_clock;
    }
    if (!asserted && !inputs.rst_n) released = true;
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
    }
    if (resets_with_lines < 100 || resets_in_high_clock < 20 || resets_in_low_clock < 20 || loads_after_release < 100) {
      std::printf("error: %ld resets over set lines, %ld in high clock, %ld in low clock, %ld first loads after release\n",
                  resets_with_lines, resets_in_high_clock, resets_in_low_clock, loads_after_release);
      complete = false;
    }
    if (random_cycles != RANDOM_CYCLES) {
      std::printf("error: %ld random cycles of %ld\n", random_cycles, RANDOM_CYCLES);
      complete = false;
    }
    if (complete)
      std::printf("%ld checks, %ld resets over set lines (%ld in high clock), %ld first loads after release\n", checks,
                  resets_with_lines, resets_in_high_clock, loads_after_release);
    return complete;
  }

  void count_random_cycle() { ++random_cycles; }

 private:
  static bool nonzero(const Lines& lines) { return lines.seg_a || lines.seg_b || lines.bit_a || lines.bit_b; }

  void drive(const Inputs& next) {
    dut->clk = next.clk;
    dut->rst_n = next.rst_n;
    dut->low_range = next.low_range;
    dut->code = next.code;
    dut->eval();
  }

  void apply(const Inputs& next) {
    bool edge = next.clk && !inputs.clk;
    bool first_load = false;
    if (!next.rst_n) {
      expected = Lines{};
      known = true;
    } else if (edge && known) {
      expected = decode(next.code, next.low_range);
      loaded[next.low_range][next.code] = true;
      if (next.code == last_code && next.low_range != last_range && !released) {
        if (next.low_range) range_raised[next.code] = true;
        else range_lowered[next.code] = true;
      }
      first_load = released && nonzero(expected);
      last_code = next.code;
      last_range = next.low_range;
      released = false;
    }
    inputs = next;
    drive(next);
    if (known) compare();
    if (first_load) ++loads_after_release;
  }

  void compare() {
    Lines got;
    got.seg_a = dut->seg_a;
    got.seg_b = dut->seg_b;
    got.bit_a = dut->bit_a;
    got.bit_b = dut->bit_b;
    int wrong = __builtin_popcount((got.seg_a ^ expected.seg_a) & 0x7fff) +
                __builtin_popcount((got.seg_b ^ expected.seg_b) & 0x7fff) +
                __builtin_popcount((got.bit_a ^ expected.bit_a) & 0x3f) +
                __builtin_popcount((got.bit_b ^ expected.bit_b) & 0x3f);
    ++checks;
    if (!wrong) return;
    if (++failed_checks <= REPORTED)
      std::printf("mismatch in %s at check %ld: inputs code %u low_range %d rst_n %d clk %d, "
                  "seg_a %04x/%04x seg_b %04x/%04x bit_a %02x/%02x bit_b %02x/%02x (got/expected)\n",
                  phase_name.c_str(), checks, inputs.code, inputs.low_range, inputs.rst_n, inputs.clk, got.seg_a,
                  expected.seg_a, got.seg_b, expected.seg_b, got.bit_a, expected.bit_a, got.bit_b, expected.bit_b);
    mismatches += wrong;
  }

  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vdac_ctrl> dut;
  Inputs inputs;
  Lines expected;
  bool known = false;  // the register holds no modelled value until the first reset
  std::string phase_name = "start";
  long checks = 0;
  long mismatches = 0;
  long failed_checks = 0;

  // Coverage
  bool loaded[2][CODES] = {};
  bool range_raised[CODES] = {};
  bool range_lowered[CODES] = {};
  unsigned last_code = CODES;
  bool last_range = false;
  bool released = false;
  long resets_with_lines = 0;
  long resets_in_high_clock = 0;
  long resets_in_low_clock = 0;
  long loads_after_release = 0;
  long random_cycles = 0;
};

// A reset pulse in the middle of a run of codes. The outputs must clear on the assertion itself, stay clear
// through clock edges and the release, and follow the code again on the first edge after the release.
void reset_pulse(Bench& bench, bool in_high_clock, unsigned code_after, bool range_after) {
  if (in_high_clock) bench.rise();
  bench.set_reset(true);
  if (in_high_clock) bench.fall();
  bench.cycle();
  bench.set_code(code_after);
  bench.cycle();
  bench.set_range(range_after);
  bench.set_reset(false);
  bench.set_code(code_after ^ 0x3ff);
  bench.set_code(code_after);
  bench.cycle();
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Bench bench;

  // POWER-UP RESET
  bench.phase("power-up reset");
  bench.set_reset(true);
  bench.cycle();
  bench.set_reset(false);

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

  // RESET IN MID-SEQUENCE
  bench.phase("reset in mid-sequence");
  for (unsigned code = 1; code < CODES; code += 7) {
    bench.set_range(code % 2);
    bench.set_code(code);
    bench.cycle();
    bench.set_code(CODES - 1 - code);
    bench.cycle();
    reset_pulse(bench, code % 3 == 0, (code * 37) % CODES, code % 5 == 0);
  }

  // SEEDED RANDOM SEQUENCE
  bench.phase("random sequence");
  std::mt19937 generator(RANDOM_SEED);
  std::uniform_int_distribution<unsigned> any_code(0, CODES - 1);
  std::uniform_int_distribution<int> percent(0, 99);
  for (long cycle = 0; cycle < RANDOM_CYCLES; ++cycle) {
    bench.set_code(any_code(generator));
    if (percent(generator) < 30) bench.set_range(!bench.now().low_range);
    int draw = percent(generator);
    if (bench.now().rst_n && draw < 2) {
      bench.set_reset(true);
    } else if (!bench.now().rst_n && draw < 40) {
      bench.set_reset(false);
    }
    bench.rise();
    if (percent(generator) < 10) bench.set_code(any_code(generator));
    if (percent(generator) < 5) bench.set_range(!bench.now().low_range);
    if (bench.now().rst_n && percent(generator) < 1) bench.set_reset(true);
    bench.fall();
    bench.count_random_cycle();
  }

  if (!bench.covered()) return 2;
  std::printf("failures = %ld\n", bench.failures());
  return 0;
}
