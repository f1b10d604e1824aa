// sens_cal against a replica error table

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vsens_cal.h"
#include "verilated.h"

namespace {

[[noreturn]] void quit(const std::string& message) {
  std::fprintf(stderr, "sens_cal bench: %s\n", message.c_str());
  std::exit(2);
}

// name = value lines
std::map<std::string, long> read_constants(const char* path) {
  std::ifstream file(path);
  if (!file) quit(std::string("cannot open ") + path);
  std::map<std::string, long> values;
  std::string line;
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::string name, equals;
    long value;
    if (!(words >> name >> equals >> value) || equals != "=") quit("unreadable line '" + line + "' in " + path);
    values[name] = value;
  }
  return values;
}

long take(const std::map<std::string, long>& values, const std::string& name) {
  auto found = values.find(name);
  if (found == values.end()) quit(name + " is missing from the constants");
  return found->second;
}

// one line of '0' and '1' a code, '1' where the replica errs at that trim, the codes of each phase
// code in turn in the phase mode
std::vector<std::string> read_table(const char* path, size_t codes, size_t trims) {
  std::ifstream file(path);
  if (!file) quit(std::string("cannot open ") + path);
  std::vector<std::string> rows;
  std::string line;
  while (std::getline(file, line)) {
    if (line.size() != trims || line.find_first_not_of("01") != std::string::npos) {
      quit("table row '" + line + "' is not " + std::to_string(trims) + " digits of 0 and 1");
    }
    rows.push_back(line);
  }
  if (rows.size() != codes) quit("table has " + std::to_string(rows.size()) + " rows, not " + std::to_string(codes));
  return rows;
}

// a whole number within [low, high]
long number(const char* text, long low, long high, const std::string& what) {
  char* end = nullptr;
  const long value = std::strtol(text, &end, 10);
  if (end == text || *end != '\0' || value < low || value > high) quit("bad " + what + " '" + text + "'");
  return value;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 5 && argc != 10) {
    std::fprintf(stderr, "usage: %s TABLE CONSTANTS CYCLE_LIMIT PHASE_MODE "
                 "[EARLIER_PHASE EARLIER_CODE STORED_PHASE STORED_CODE RELOCK_CYCLES]\n", argv[0]);
    return 2;
  }
  const bool warm = argc == 10;
  auto constants = read_constants(argv[2]);
  const std::string mode = argv[4];
  if (mode != "0" && mode != "1") quit("bad phase mode '" + mode + "'");
  const bool phase_mode = mode == "1";
  const size_t codes = take(constants, "SensCodes") + 1;
  const size_t phases = phase_mode ? 1UL << take(constants, "PhaseBits") : 1;
  const size_t trims = 1UL << take(constants, "TrimBits");
  auto table = read_table(argv[1], phases * codes, trims);
  char* end = nullptr;
  const long limit = std::strtol(argv[3], &end, 10);
  if (*end != '\0' || limit <= 0) quit(std::string("bad cycle limit '") + argv[3] + "'");

  // pairs of the warm restart, (phase, code)
  int earlier_phase = 0, earlier_code = 0, stored_phase = 0, stored_code = 0;
  long relock = 0;
  if (warm) {
    const long code_max = static_cast<long>(codes) - 1, phase_max = static_cast<long>(phases) - 1;
    earlier_phase = static_cast<int>(number(argv[5], 0, phase_max, "earlier phase code"));
    earlier_code = static_cast<int>(number(argv[6], 0, code_max, "earlier code"));
    stored_phase = static_cast<int>(number(argv[7], 0, phase_max, "stored phase code"));
    stored_code = static_cast<int>(number(argv[8], 0, code_max, "stored code"));
    relock = number(argv[9], 0, limit, "relock cycle count");
  }

  auto context = std::make_unique<VerilatedContext>();
  auto dut = std::make_unique<Vsens_cal>(context.get());
  dut->clk_i = 0;
  dut->rst_ni = 0;
  dut->enable_i = !warm;
  dut->active_i = 1;
  dut->frozen_i = 0;
  dut->override_i = 0;
  dut->override_value_i = 0;
  dut->phase_mode_i = phase_mode;
  dut->phase_override_i = 0;
  dut->phase_override_value_i = 0;
  dut->error_i = 0;
  dut->warm_i = warm;
  dut->restart_i = 0;
  dut->seed_valid_i = 0;
  dut->seed_code_i = 0;
  dut->seed_phase_i = 0;
  dut->eval();

  // replica error flop, its two-flop synchroniser, and the code before the plate crossing
  bool sticky = false, sync1 = false, sync2 = false;
  int previous = dut->code_o;
  long cycle = 0;
  long crossings = 0;

  // a phase code outside the table's is a harness failure, never a pass
  auto errs = [&](int code, int trim) {
    size_t phase = dut->phase_o;
    if (phase >= phases) quit("phase code " + std::to_string(phase) + " with the phase mode off");
    return table.at(phase * codes + code).at(trim) == '1';
  };
  auto tick = [&] {
    dut->error_i = sync2;
    dut->clk_i = 1;
    dut->eval();
    sync2 = sync1;
    sync1 = sticky;

    // a cycle within a plate crossing errs where either code errs
    int code = dut->code_o;
    bool late = errs(code, dut->trim_o);
    if (dut->slew_o) {
      late = late || errs(previous, dut->trim_o);
    } else {
      previous = code;
    }
    if (dut->clear_o) sticky = false;
    if (late) sticky = true;

    dut->clk_i = 0;
    dut->eval();
    ++cycle;
  };

  // hold reset for a few cycles
  for (int i = 0; i < 4; ++i) tick();
  dut->rst_ni = 1;
  dut->eval();
  previous = dut->code_o;

  const long slew = take(constants, "SlewCycles");
  auto stands_on = [&](int phase, int code) {
    return dut->code_o == code && dut->phase_o == phase && !dut->slew_o;
  };
  auto restart = [&](int phase, int code) {
    dut->seed_valid_i = 1;
    dut->seed_code_i = code;
    dut->seed_phase_i = phase;
    dut->restart_i = 1;
    tick();
    dut->restart_i = 0;
  };

  // Place sens_cal on the earlier pair by a restore with calibration disabled, and wait a crossing
  // more, so that the restore has ended before the measured restart.
  long placed = 0;
  if (warm) {
    const long placing = cycle;
    restart(earlier_phase, earlier_code);
    while (!stands_on(earlier_phase, earlier_code)) {
      if (cycle - placing > limit) quit("sens_cal never stood on the earlier pair");
      tick();
    }
    placed = cycle - placing;
    for (long i = 0; i < slew + 1; ++i) {
      tick();
      if (!stands_on(earlier_phase, earlier_code)) quit("sens_cal left the earlier pair with calibration disabled");
    }
  }

  // a new N with calibration enabled, locked after the relock's cycles; a cold run counts from reset
  const long start = warm ? cycle : 0;
  long restored = -1;
  if (warm) {
    dut->enable_i = 1;
    dut->active_i = relock == 0;
    restart(stored_phase, stored_code);
  }
  int last_code = dut->code_o;
  while (cycle - start < limit && !dut->done_o && !dut->fail_o) {
    if (warm) dut->active_i = cycle - start >= relock;
    tick();
    if (dut->code_o != last_code) {
      ++crossings;
      last_code = dut->code_o;
    }
    if (warm && restored < 0 && dut->active_i && stands_on(stored_phase, stored_code)) restored = cycle - start;
  }

  long finished = cycle - start;

  // let the walk back to the chosen pair end, then check that it holds
  for (long i = 0; i < 3 * (slew + 1); ++i) tick();
  int code = dut->code_o;
  int phase = dut->phase_o;
  bool moved = false;
  for (long i = 0; i < slew + 1; ++i) {
    tick();
    moved = moved || dut->code_o != code || dut->phase_o != phase || dut->slew_o;
  }

  std::printf("code = %d\nphase = %d\ndone = %d\nfail = %d\nbound = %d\nmoved = %d\ncycles = %ld\ncrossings = %ld\n",
              code, phase, static_cast<int>(dut->done_o), static_cast<int>(dut->fail_o),
              static_cast<int>(dut->bound_o), static_cast<int>(moved), finished, crossings);
  if (warm) std::printf("placed = %ld\nrestored = %ld\n", placed, restored);
  dut->final();
  return 0;
}
