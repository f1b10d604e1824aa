// Closed-loop testbench of pll_ctrl

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace {

// controller constants, read from the package by the bench script
struct Constants {
  int ratio_reset = 0, slew_cycles = 0, ref_return_cycles = 0, lock_window_cycles = 0;
  int ratio_min = 0, ratio_max = 0, precharge_cycles = 0, band_count_cycles = 0;
  int icode_table[8] = {};
};
Constants constants;

// ref_guard timing in ps
constexpr double kGuardPs = 500.0;
constexpr double kLatePs = 1500.0;

// register addresses and fields
constexpr int kAddrRatio = 0;
constexpr int kAddrMode = 1;
constexpr int kAddrBand = 2;
constexpr int kAddrIcode = 3;
constexpr int kAddrSens = 4;
constexpr int kAddrStatus = 5;
constexpr int kAddrCodes = 6;
constexpr int kAddrError = 7;
constexpr int kAddrTable = 8;

constexpr int kModeCal = 2;
constexpr int kModePhase = 4;
constexpr int kModeWarm = 8;
constexpr int kModeClear = 16;
constexpr int kBandOverride = 0x10;
constexpr int kIcodeOverride = 0x10;
constexpr int kSensOverride = 0x20;
constexpr int kPhaseShift = 6;
constexpr int kPhaseOverride = 0x100;

constexpr int kStatusDone = 0x08;
constexpr int kStatusFail = 0x10;
constexpr int kStatusBound = 0x200;
constexpr int kStatusPhaseShift = 10;

constexpr int kErrRatio = 1;
constexpr int kErrBand = 2;
constexpr int kErrIcode = 4;
constexpr int kErrSens = 8;
constexpr int kErrOverride = 16;
constexpr int kErrReadOnly = 32;

// table entry fields
constexpr int kEntryBandValid = 0x8;
constexpr int kEntryCodeShift = 4;
constexpr int kEntryPhaseShift = 8;
constexpr int kEntryPairValid = 0x400;

// clock switch selections
constexpr int kSelPark = 0;
constexpr int kSelReference = 1;
constexpr int kSelVco = 2;

// sequencer states
enum State { kPrecharge = 0, kSettle, kCount, kLoad, kAcquire, kLocked, kParked };
const char* const kStateNames[] = {"precharge", "settle", "count", "load", "acquire", "locked", "parked"};

// cold start limit of 10 us in reference cycles
constexpr long kColdStartCycles = 2500;

// a warm restart on an accepted stored band locks within 3 us of the new N
constexpr long kWarmLockCycles = 750;

struct Params {
  double ref_hz = 0, gain_per_v = 0, icp_unit_a = 0, r_ohm = 0, c1_f = 0, c2_f = 0, cs_f = 0, vmid_v = 0;
  double band_centre_hz[8] = {};
};

// name = value lines
std::map<std::string, double> read_values(const char* path) {
  std::ifstream file(path);
  if (!file) {
    std::fprintf(stderr, "cannot open %s\n", path);
    std::exit(2);
  }
  std::map<std::string, double> values;
  std::string line;
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::string name, equals;
    double value;
    if (!(words >> name >> equals >> value) || equals != "=") {
      std::fprintf(stderr, "unreadable line '%s' in %s\n", line.c_str(), path);
      std::exit(2);
    }
    values[name] = value;
  }
  return values;
}

double take(const std::map<std::string, double>& values, const std::string& name) {
  auto found = values.find(name);
  if (found == values.end()) {
    std::fprintf(stderr, "%s is missing\n", name.c_str());
    std::exit(2);
  }
  return found->second;
}

Params read_params(const char* path) {
  auto values = read_values(path);
  Params p;
  p.ref_hz = take(values, "ref_hz");
  p.gain_per_v = take(values, "gain_per_v");
  p.icp_unit_a = take(values, "icp_unit_a");
  p.r_ohm = take(values, "r_ohm");
  p.c1_f = take(values, "c1_f");
  p.c2_f = take(values, "c2_f");
  p.cs_f = take(values, "cs_f");
  p.vmid_v = take(values, "vmid_v");
  for (int band = 0; band < 8; ++band) p.band_centre_hz[band] = take(values, "band_centre_hz_" + std::to_string(band));
  return p;
}

Constants read_constants(const char* path) {
  auto values = read_values(path);
  Constants c;
  c.ratio_reset = static_cast<int>(take(values, "RatioReset"));
  c.slew_cycles = static_cast<int>(take(values, "SlewCycles"));
  c.ref_return_cycles = static_cast<int>(take(values, "RefReturnCycles"));
  c.lock_window_cycles = static_cast<int>(take(values, "LockWindowCycles"));
  c.ratio_min = static_cast<int>(take(values, "RatioMin"));
  c.ratio_max = static_cast<int>(take(values, "RatioMax"));
  c.precharge_cycles = static_cast<int>(take(values, "PrechargeCycles"));
  c.band_count_cycles = static_cast<int>(take(values, "BandCountCycles"));
  for (int band = 0; band < 8; ++band) c.icode_table[band] = static_cast<int>(take(values, "IcodeTable_" + std::to_string(band)));
  return c;
}

// controller outputs that the plant reads at the start of each reference cycle
struct Drive {
  bool bias = false, precharge = true, hold = true, slew = false, mod_hold = false, clear = false, guard = false;
  int band = 0, icode = 0, ratio = constants.ratio_reset, code = 0, phase = 0, trim = 0;
};

// longest tolerated trim of each phase and code, -1 where every trim errs
using Edges = std::vector<std::vector<int>>;

struct Edge {
  double time;
  bool level;
};

enum class Replica { kNormal, kNever, kAlways };

// Phase-domain PLL stepped once a reference cycle, with the pump charging the filter, an oscillator
// set by band and control voltage, the divider and the replica's sticky error
class Plant {
 public:
  explicit Plant(const Params& p) : p_(p) {}

  double vctrl = 0.0;
  double vc1 = 0.0;
  bool fb_enabled = true;
  double forced_ratio = 0.0;
  double band_scale = 1.0;
  double alternate_ps = 0.0;
  Replica replica = Replica::kNormal;
  int best_code = 5;
  int erring_code = -1;
  double limit_trim = 40.0;
  double slope_trim = 3.0;
  Edges tolerated;
  bool err = false;
  bool fb_level = false;

  double frequency(const Drive& d) const {
    double v = std::clamp(vctrl, 0.0, 0.7);
    return band_scale * p_.band_centre_hz[d.band & 7] * std::exp(p_.gain_per_v * (v - p_.vmid_v));
  }

  double fb_rate(const Drive& d) const {
    if (forced_ratio > 0) return forced_ratio * p_.ref_hz;
    return frequency(d) / std::max(d.ratio, 2);
  }

  // fb edges in [t0, t0 + period), times in ps
  std::vector<Edge> fb_edges(double t0, double period, const Drive& d, long cycle) {
    std::vector<Edge> edges;
    if (!fb_enabled || !d.bias) return edges;
    if (alternate_ps > 0) {
      for (long k = cycle; k <= cycle + 1; ++k) {
        double rise = k * period + ((k % 2) ? alternate_ps : -alternate_ps);
        if (rise >= t0 && rise < t0 + period) edges.push_back({rise, true});
        double fall = rise + period / 2;
        if (fall >= t0 && fall < t0 + period) edges.push_back({fall, false});
      }
      std::sort(edges.begin(), edges.end(), [](const Edge& a, const Edge& b) { return a.time < b.time; });
      phase_ = 0.0;
      return edges;
    }
    double rate = fb_rate(d) * 1e-12;
    double end = phase_ + rate * period;
    for (double crossing = std::floor(phase_ * 2.0) / 2.0 + 0.5; crossing <= end; crossing += 0.5) {
      bool rising = std::fabs(crossing - std::round(crossing)) < 1e-9;
      edges.push_back({t0 + (crossing - phase_) / rate, rising});
    }
    phase_ = end - std::floor(end);
    return edges;
  }

  // PFD, pump and filter over one reference period
  void finish(double t0, double period, const Drive& d, bool ref_edge, const std::vector<Edge>& edges) {
    struct Event {
      double time;
      bool reference;
    };
    std::vector<Event> events;
    if (ref_edge) events.push_back({t0, true});
    for (const Edge& edge : edges) {
      if (edge.level) events.push_back({edge.time, false});
    }

    // An armed guard books a down pulse only when it ends. It clips the pulse at t_guard and returns
    // all of it when no reference edge has come by t_late.
    auto guarded = [](double width) { return width <= kGuardPs ? width : (width <= kLatePs ? kGuardPs : 0.0); };
    double net = 0.0, cursor = t0;
    auto book = [&](double until) {
      if (up_) net += until - cursor;
      if (down_ && !d.guard) net -= until - cursor;
      cursor = until;
    };
    for (const Event& event : events) {
      book(event.time);
      if (event.reference) {
        if (down_) {
          if (d.guard) net -= guarded(event.time - down_start_);
          down_ = false;
        } else {
          up_ = true;
        }
      } else if (up_) {
        up_ = false;
      } else if (!down_) {
        down_ = true;
        down_start_ = event.time;
      }
    }
    book(t0 + period);

    double shunt = p_.c2_f + p_.cs_f;
    double charge = d.hold ? 0.0 : (d.icode + 1) * p_.icp_unit_a * net * 1e-12;

    // modulator plate crossing, spread over the slew time
    int step = d.code - last_code_;
    if (step != 0) {
      charge += crossing_left_ * crossing_charge_;
      crossing_charge_ = step * (p_.cs_f / 15.0) * 0.7 / constants.slew_cycles;
      crossing_left_ = d.slew ? constants.slew_cycles : 0;
      if (!d.slew) charge += step * (p_.cs_f / 15.0) * 0.7;
      last_code_ = d.code;
    }
    if (crossing_left_ > 0 && !d.mod_hold) {
      charge += crossing_charge_;
      --crossing_left_;
    }
    vctrl += charge / shunt;

    // precharge switch on the top of C1, at its budget of 750 ohm
    double seconds = period * 1e-12;
    if (d.precharge) vc1 = p_.vmid_v + (vc1 - p_.vmid_v) * std::exp(-seconds / (0.75e3 * p_.c1_f));

    // charge sharing through R
    double total = shunt + p_.c1_f;
    double mean = (shunt * vctrl + p_.c1_f * vc1) / total;
    double split = (vctrl - vc1) * std::exp(-seconds / (p_.r_ohm * shunt * p_.c1_f / total));
    vctrl = mean + split * p_.c1_f / total;
    vc1 = mean - split * shunt / total;

    // let the replica err past the longest tolerated trim, and at random while a plate crosses
    ++replica_cycle_;
    if (d.clear) err = false;
    bool late = false;
    if (replica == Replica::kAlways) late = true;
    if (replica == Replica::kNormal && tolerated.empty()) {
      late = d.trim > limit_trim - slope_trim * std::abs(d.code - best_code);
    }
    if (replica == Replica::kNormal && !tolerated.empty()) late = d.trim > tolerated.at(d.phase).at(d.code);
    if (d.code == erring_code) late = true;
    if (d.slew && replica_cycle_ % 97 == 0) late = true;
    if (late) err = true;
  }

  void resync() { phase_ = 0.0; }

 private:
  Params p_;
  double phase_ = 0.0;
  bool up_ = false, down_ = false;
  double down_start_ = 0.0;
  int last_code_ = 0;
  int crossing_left_ = 0;
  double crossing_charge_ = 0.0;
  long replica_cycle_ = 0;
};

int popcount15(int code) {
  int ones = 0;
  for (int bit = 0; bit < 15; ++bit) ones += (code >> bit) & 1;
  return ones;
}

class Harness {
 public:
  explicit Harness(const Params& p) : p_(p), context_(std::make_unique<VerilatedContext>()), plant(p) {
    dut = std::make_unique<Vpll_ctrl>(context_.get());
    period = 1e12 / p.ref_hz;
    dut->ref_clk_i = 0;
    dut->fb_clk_i = 0;
    dut->rst_ni = 0;
    dut->reg_we_i = 0;
    dut->reg_addr_i = kAddrStatus;
    dut->reg_wdata_i = 0;
    dut->replica_err_i = 0;
    dut->eval();
  }

  ~Harness() { dut->final(); }

 private:
  Params p_;
  // the context must outlive the model
  std::unique_ptr<VerilatedContext> context_;

 public:
  std::unique_ptr<Vpll_ctrl> dut;
  Plant plant;
  double period = 4000.0;
  long cycle = 0;
  bool ref_on = true;
  std::function<void()> monitor;

  Drive drive() const {
    Drive d;
    d.bias = dut->bias_en_o;
    d.precharge = dut->precharge_o;
    d.hold = dut->pump_hold_o;
    d.band = dut->band_o;
    d.icode = dut->icode_o;
    d.ratio = dut->ratio_o;
    d.code = popcount15(dut->mod_code_o);
    d.slew = dut->mod_slew_o;
    d.mod_hold = dut->mod_hold_o;
    d.phase = dut->mod_phase_o;
    d.trim = dut->replica_trim_o;
    d.clear = dut->replica_clear_o;
    d.guard = dut->guard_arm_o;
    return d;
  }

  // one reference period: the reference edge, then fb edges in time order
  void step() {
    double t0 = cycle * period;
    Drive d = drive();
    std::vector<Edge> fb = plant.fb_edges(t0, period, d, cycle);
    struct Event {
      double time;
      bool reference;
      bool level;
    };
    std::vector<Event> events;
    if (ref_on) {
      events.push_back({t0, true, true});
      events.push_back({t0 + period / 2, true, false});
    }
    for (const Edge& edge : fb) events.push_back({edge.time, false, edge.level});
    std::stable_sort(events.begin(), events.end(), [](const Event& a, const Event& b) { return a.time < b.time; });
    for (const Event& event : events) {
      if (event.reference) {
        dut->ref_clk_i = event.level;
      } else {
        dut->fb_clk_i = event.level;
        plant.fb_level = event.level;
      }
      dut->eval();
      if (event.reference && event.level) dut->reg_we_i = 0;
    }
    plant.finish(t0, period, d, ref_on, fb);
    dut->replica_err_i = plant.err;
    dut->eval();
    ++cycle;
    if (monitor) monitor();
  }

  void run(long cycles) {
    for (long i = 0; i < cycles; ++i) step();
  }

  // run until the condition holds, for at most a bounded number of cycles
  long run_until(long limit, const std::function<bool()>& done) {
    for (long i = 0; i < limit; ++i) {
      if (done()) return i;
      step();
    }
    return done() ? limit : -1;
  }

  void reset(long cycles = 4) {
    dut->rst_ni = 0;
    dut->eval();
    run(cycles);
    dut->rst_ni = 1;
    dut->eval();
  }

  void write(int address, int data) {
    dut->reg_we_i = 1;
    dut->reg_addr_i = address;
    dut->reg_wdata_i = data;
    dut->eval();
    step();
    dut->reg_we_i = 0;
    dut->reg_addr_i = kAddrStatus;
    dut->eval();
  }

  int read(int address) {
    dut->reg_addr_i = address;
    dut->eval();
    int value = dut->reg_rdata_o;
    dut->reg_addr_i = kAddrStatus;
    dut->eval();
    return value;
  }

  int state() const { return (dut->reg_rdata_o >> 6) & 7; }
  bool locked() const { return dut->lock_o; }
  double output_hz() const { return plant.frequency(drive()); }
};

// checks and results
int total_checks = 0;
int total_failures = 0;
int total_cases = 0;

class Case {
 public:
  explicit Case(std::string name) : name_(std::move(name)) {
    std::printf("case %s: running\n", name_.c_str());
    std::fflush(stdout);
  }

  ~Case() {
    ++total_cases;
    if (failures_ == 0) {
      std::printf("case %s: pass (%d checks)%s\n", name_.c_str(), checks_, note_.c_str());
    } else {
      std::printf("case %s: FAIL (%d of %d checks)%s\n", name_.c_str(), failures_, checks_, note_.c_str());
    }
    std::fflush(stdout);
  }

  bool check(bool condition, const std::string& what) {
    ++checks_;
    ++total_checks;
    if (!condition) {
      ++failures_;
      ++total_failures;
      std::printf("  check failed in %s: %s\n", name_.c_str(), what.c_str());
    }
    return condition;
  }

  void note(const std::string& text) { note_ += " " + text; }

 private:
  std::string name_;
  int checks_ = 0;
  int failures_ = 0;
  std::string note_;
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0) {
  char text[256];
  std::snprintf(text, sizeof text, pattern, a, b, c);
  return text;
}

// warm restart table
int table_address(int ratio) { return kAddrTable + ratio - constants.ratio_min; }

int band_entry(int band) { return band | kEntryBandValid; }

int pair_entry(int code, int phase) {
  return (code << kEntryCodeShift) | (phase << kEntryPhaseShift) | kEntryPairValid;
}

std::string entry_text(int word) {
  char text[96];
  std::snprintf(text, sizeof text, "0x%03x (band %d%s, pair (%d, %d)%s)", word, word & 7,
                (word & kEntryBandValid) ? " valid" : "", (word >> kEntryCodeShift) & 15, (word >> kEntryPhaseShift) & 3,
                (word & kEntryPairValid) ? " valid" : "");
  return text;
}

// reset and lock at a ratio, returning the cycles from reset to lock or -1
long start_and_lock(Harness& h, int ratio) {
  h.reset();
  if (ratio != constants.ratio_reset) h.write(kAddrRatio, ratio);
  return h.run_until(kColdStartCycles, [&] { return h.locked(); });
}

void cold_start(const Params& p, int ratio) {
  Case c("cold_start_n" + std::to_string(ratio));
  Harness h(p);
  bool search_open = true;
  long first_count = -1;
  double vctrl_at_count = 0.0;
  h.monitor = [&] {
    int state = h.state();
    if (state == kSettle || state == kCount) {
      search_open &= h.dut->precharge_o && h.dut->pump_hold_o && h.dut->clk_sel_o == kSelReference;
    }
    if (state == kCount && first_count < 0) {
      first_count = h.cycle;
      vctrl_at_count = h.plant.vctrl;
    }
  };
  long cycles = start_and_lock(h, ratio);
  c.check(cycles >= 0, "no lock within 10 us of reset");
  c.check(search_open, "band search without precharge, pump hold or bypass");

  // the first count waits out 1 us of bias and precharge (R9)
  c.check(first_count * h.period >= 1e6, format("first band count %.0f cycles after reset", first_count));
  c.check(std::fabs(vctrl_at_count - p.vmid_v) < 0.005, format("vctrl %.3f V at the first band count", vctrl_at_count));
  if (cycles < 0) return;
  h.run(3 * constants.lock_window_cycles);
  double target = ratio * p.ref_hz;
  double error = h.output_hz() / target - 1.0;
  c.check(std::fabs(error) < 0.01, format("output %.4g GHz against %.4g GHz", h.output_hz() / 1e9, target / 1e9));
  c.check(h.locked() && h.dut->clk_sel_o == kSelVco, "lock or output selection lost after lock");
  c.check(h.plant.vctrl > 0.2 && h.plant.vctrl < 0.5, format("vctrl %.3f V outside 0.2 to 0.5 V", h.plant.vctrl));
  c.check(h.dut->guard_arm_o, "guard not armed in steady lock");
  c.check(h.dut->icode_o == constants.icode_table[h.dut->band_o], "pump current code not the band table's");
  c.note(format("(lock after %.2f us, band %.0f, vctrl %.3f V)", cycles * h.period * 1e-6, h.dut->band_o,
                h.plant.vctrl));
}

// reach a sequencer state from reset (parked through a first loss in band search)
bool reach_state(Harness& h, int target, int ratio = constants.ratio_reset) {
  h.reset();
  if (ratio != constants.ratio_reset) h.write(kAddrRatio, ratio);
  if (target == kParked) {
    if (h.run_until(kColdStartCycles, [&] { return h.state() == kCount; }) < 0) return false;
    h.ref_on = false;
    h.run(50);
    h.ref_on = true;
  }
  return h.run_until(kColdStartCycles, [&] { return h.state() == target; }) >= 0;
}

void reference_lost_in(const Params& p, int target) {
  Case c(std::string("reference_lost_in_") + kStateNames[target]);
  Harness h(p);
  if (!c.check(reach_state(h, target), "state not reached")) return;
  bool holdover = target == kLocked;
  int band = h.dut->band_o, icode = h.dut->icode_o, code = h.dut->mod_code_o, trim = h.dut->replica_trim_o;

  // lose the reference for 2 us
  h.ref_on = false;
  bool held = false, wrong_output = false, codes_moved = false, forced = false;
  h.monitor = [&] {
    if (!h.dut->ref_lost_o) return;
    held = true;
    forced |= h.dut->force_pll_o;
    wrong_output |= holdover ? !(h.dut->force_pll_o && h.dut->clk_sel_o == kSelVco)
                             : (h.dut->force_pll_o || h.dut->clk_sel_o != kSelPark);
    wrong_output |= !h.dut->pump_hold_o || !h.dut->mod_hold_o;
    codes_moved |= h.dut->band_o != band || h.dut->icode_o != icode || h.dut->mod_code_o != code ||
                   h.dut->replica_trim_o != trim;
  };
  h.run(2);
  c.check(!h.dut->ref_lost_o, "loss declared within 2 reference periods");
  h.run(498);
  c.check(held && h.dut->ref_lost_o, "loss not declared");
  c.check(!wrong_output, holdover ? "holdover without force_pll, vco selection, pump or modulator hold"
                                  : "output not parked, or forced onto the ring, or pump not held");
  c.check(holdover || !forced, "forced onto the ring from outside steady lock");
  c.check(!codes_moved, "a code moved while the reference was lost");

  // return, and clear after the return count
  h.ref_on = true;
  long cleared = h.run_until(constants.ref_return_cycles + 20, [&] { return !h.dut->ref_lost_o && !h.dut->force_pll_o; });
  c.check(cleared >= constants.ref_return_cycles - 4 && cleared <= constants.ref_return_cycles + 12,
          format("hold cleared %.0f cycles after the return", cleared));
  h.monitor = nullptr;
  if (holdover) {
    bool dropped = false;
    h.monitor = [&] { dropped |= !h.dut->lock_o; };
    h.run(8 * constants.lock_window_cycles);
    c.check(!dropped, "lock dropped after the return from holdover");
    return;
  }
  long relock = h.run_until(3 * kColdStartCycles, [&] { return h.locked(); });
  c.check(relock >= 0, "no lock after the return");
  if (relock >= 0) c.note(format("(lock %.2f us after hold cleared)", relock * h.period * 1e-6));
}

// a second loss while parked, before the return count ends
void reference_lost_in_parked(const Params& p) {
  Case c("reference_lost_in_parked");
  Harness h(p);
  if (!c.check(reach_state(h, kParked), "state not reached")) return;
  h.run(100);
  c.check(h.state() == kParked && h.dut->clk_sel_o == kSelPark, "not parked during the return count");
  h.ref_on = false;
  bool forced = false;
  h.monitor = [&] { forced |= h.dut->force_pll_o || (h.dut->ref_lost_o && h.dut->clk_sel_o != kSelPark); };
  h.run(500);
  c.check(h.dut->ref_lost_o, "second loss not held");
  h.ref_on = true;
  long relock = h.run_until(3 * kColdStartCycles, [&] { return h.locked(); });
  c.check(!forced, "forced onto the ring or unparked while lost");
  c.check(relock > constants.ref_return_cycles, "no lock after the second return, or lock before the return count");
}

// a second loss just as the first one clears
void reference_lost_again_on_return(const Params& p) {
  Case c("reference_lost_again_on_return");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the loss")) return;
  h.ref_on = false;
  h.run(500);
  h.ref_on = true;
  long cleared = h.run_until(constants.ref_return_cycles + 20, [&] { return !h.dut->ref_lost_o; });
  c.check(cleared >= 0, "first loss not cleared");
  h.ref_on = false;
  long held = h.run_until(10, [&] { return h.dut->ref_lost_o; });
  c.check(held >= 0, "second loss not declared");
  bool released = false;
  h.monitor = [&] { released |= !h.dut->ref_lost_o || !h.dut->force_pll_o || !h.dut->pump_hold_o; };
  h.run(2000);
  c.check(!released, "hold or holdover released while the reference was still gone");
  h.monitor = nullptr;
  h.ref_on = true;
  cleared = h.run_until(constants.ref_return_cycles + 20, [&] { return !h.dut->ref_lost_o; });
  c.check(cleared >= constants.ref_return_cycles - 4, "second loss not cleared after the return count");
  h.run(8 * constants.lock_window_cycles);
  c.check(h.locked(), "no lock after the second return");
}

// a 10 ms loss with fb stopped, cleared on ref_clk alone (S2)
void long_loss_fb_stopped(const Params& p) {
  Case c("long_loss_fb_stopped");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the loss")) return;
  h.ref_on = false;
  h.run(2500);
  c.check(h.dut->force_pll_o && h.dut->pump_hold_o, "no holdover before fb stops");
  h.plant.fb_enabled = false;
  h.run(10);
  h.cycle += 2500000 - 2510;  // jump to 10 ms with both clocks stopped
  h.ref_on = true;
  long cleared = h.run_until(constants.ref_return_cycles + 20, [&] { return !h.dut->ref_lost_o && !h.dut->force_pll_o; });
  c.check(cleared >= 0 && cleared <= constants.ref_return_cycles + 12,
          format("hold and force_pll not cleared by ref_clk (%.0f cycles)", cleared));
  c.check(!h.dut->mod_hold_o, "modulator still held");
  h.run(200);
  h.plant.fb_enabled = true;
  long relock = h.run_until(12 * kColdStartCycles, [&] { return h.locked(); });
  c.check(relock >= 0, "no lock once fb runs again");
  c.check(!h.dut->force_pll_o && !h.dut->ref_lost_o, "loss still flagged after relock");
}

// fb 100 ps either side of the reference (R2)
void fb_alternating(const Params& p) {
  Case c("fb_alternating_100ps");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  h.plant.alternate_ps = 100.0;
  bool lost = false, unlocked = false;
  h.monitor = [&] {
    lost |= h.dut->ref_lost_o || h.dut->force_pll_o;
    unlocked |= !h.dut->lock_o;
  };
  h.run(5000);
  c.check(!lost, "loss of reference declared with the reference running");
  c.check(!unlocked, "lock dropped");
  h.plant.alternate_ps = 0.0;
  h.plant.resync();
}

void ratio_rewritten(const Params& p) {
  Case c("ratio_rewritten_in_lock");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  h.write(kAddrRatio, 13);
  h.run(2);
  c.check(h.dut->clk_sel_o == kSelReference && !h.dut->lock_o && h.state() == kPrecharge,
          "new ratio did not restart the search on bypass");
  long relock = h.run_until(kColdStartCycles, [&] { return h.locked(); });
  c.check(relock >= 0, "no lock at the new ratio");
  h.run(3 * constants.lock_window_cycles);
  c.check(std::fabs(h.output_hz() / (13 * p.ref_hz) - 1.0) < 0.01, "output not at 13 x fref");
  c.check((h.read(kAddrRatio) & 31) == 13, "ratio read back wrong");
}

void band_override_restarts(const Params& p) {
  Case c("band_override_restarts");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  h.write(kAddrBand, kBandOverride | 5);
  h.run(2);
  c.check(h.dut->clk_sel_o == kSelReference && h.state() == kPrecharge, "override did not restart on bypass");
  h.run_until(kColdStartCycles, [&] { return h.state() == kAcquire; });
  c.check(h.dut->band_o == 5, "band override not loaded");
}

// an override from 0 to 15 walks one unit a crossing (R1)
void override_walk(const Params& p) {
  Case c("override_walk_0_to_15");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  int last = h.dut->mod_code_o;
  long since = 1 << 20;
  bool jump = false, short_crossing = false, no_slew = false, bad_code = false, unlocked = false;
  int steps = 0;
  h.monitor = [&] {
    int code = h.dut->mod_code_o;
    bad_code |= (code & (code + 1)) != 0;
    ++since;
    if (code != last) {
      ++steps;
      jump |= std::abs(popcount15(code) - popcount15(last)) != 1;
      short_crossing |= since < constants.slew_cycles;
      no_slew |= !h.dut->mod_slew_o;
      since = 0;
      last = code;
    } else if (since < constants.slew_cycles) {
      no_slew |= !h.dut->mod_slew_o;
    }
    unlocked |= !h.dut->lock_o;
  };
  h.write(kAddrSens, kSensOverride | 15);
  h.run_until(20 * (constants.slew_cycles + 2), [&] { return popcount15(h.dut->mod_code_o) == 15 && !h.dut->mod_slew_o; });
  c.check(popcount15(h.dut->mod_code_o) == 15, "code did not reach 15");
  c.check(steps == 15, format("%.0f steps", steps));
  c.check(!jump, "a step of more than one unit");
  c.check(!short_crossing, "a step within the crossing time of the last");
  c.check(!no_slew, "slew not held through a crossing");
  c.check(!bad_code, "modulator code not a thermometer code");
  c.check(!unlocked, "lock dropped during the walk");
}

// calibration on the replica (R7); expected is the code it must settle on, or -1 where cal_fail must rise
void calibration(const Params& p, const std::string& name, Replica replica, int best, int expected,
                 double slope = 3.0, int erring_code = -1) {
  bool expect_fail = expected < 0;
  Case c(name);
  Harness h(p);
  h.plant.replica = replica;
  h.plant.best_code = best;
  h.plant.slope_trim = slope;
  h.plant.erring_code = erring_code;
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  h.write(kAddrMode, kModeCal);
  auto finished = [&] { return (h.dut->reg_rdata_o & 0x18) != 0; };
  long cycles = h.run_until(3000000, finished);
  c.check(cycles >= 0, "calibration did not finish");
  int status = h.read(kAddrStatus);

  // let the walk back to the chosen code end, then hold it
  h.run(3 * (constants.slew_cycles + 1));
  int code = popcount15(h.dut->mod_code_o);
  h.run(10 * constants.slew_cycles);
  c.check(popcount15(h.dut->mod_code_o) == code && !h.dut->mod_slew_o, "code moved after calibration ended");
  if (expect_fail) {
    c.check(h.dut->cal_fail_o && (status & 0x10), "cal_fail not raised");
  } else {
    c.check(!h.dut->cal_fail_o && (status & 0x08), "calibration did not converge");
    c.check(code == expected, format("code %.0f against %.0f", code, expected));
  }
  c.check(h.locked(), "lock dropped during calibration");
  c.note(format("(code %.0f after %.2f ms)", code, cycles * h.period * 1e-9));
}

// tolerated trims that peak at a pair and fall by a slope a code and a phase step
Edges peak_edges(int best_code, int best_phase, int top = 40, int code_slope = 2, int phase_slope = 2) {
  Edges edges(4, std::vector<int>(16));
  for (int phase = 0; phase < 4; ++phase) {
    for (int code = 0; code < 16; ++code) {
      edges[phase][code] = top - code_slope * std::abs(code - best_code) - phase_slope * std::abs(phase - best_phase);
    }
  }
  return edges;
}

// a peak at code 5 that falls faster below than above, the shape that ends the k walk on code 6
std::vector<int> uneven_peak() {
  std::vector<int> edges(16);
  for (int code = 0; code < 16; ++code) edges[code] = 40 - 3 * std::abs(code - 5);
  edges[3] = 34;
  edges[4] = 37;
  edges[6] = 39;
  edges[7] = 36;
  return edges;
}

std::string pair_text(int code, int phase) { return "(" + std::to_string(code) + ", " + std::to_string(phase) + ")"; }

// The phase code may change only while slew is low, before and after the change.
struct PhaseWatch {
  int last = 0;
  bool slew_before = false, in_crossing = false;

  void operator()(const Vpll_ctrl& dut) {
    if (dut.mod_phase_o != last && (dut.mod_slew_o || slew_before)) in_crossing = true;
    last = dut.mod_phase_o;
    slew_before = dut.mod_slew_o;
  }
};

// a walk from code 0 and phase 0 ends in about 2 million cycles on its bound
constexpr long kPhaseCalCycles = 4000000;

// calibration on a table of edges, with the phase mode on or off, which must end done at a pair
void pair_calibration(const Params& p, const std::string& name, const Edges& edges, bool phase_mode, int expected_code,
                      int expected_phase, bool expected_bound = false, int extra_mode = 0) {
  Case c(name);
  Harness h(p);
  h.plant.tolerated = edges;
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  PhaseWatch watch;
  bool unlocked = false;
  h.monitor = [&] {
    watch(*h.dut);
    unlocked |= !h.dut->lock_o;
  };
  int mode = kModeCal | (phase_mode ? kModePhase : 0) | extra_mode;
  h.write(kAddrMode, mode);
  c.check(h.read(kAddrMode) == mode, "mode read back wrong");
  long cycles = h.run_until(kPhaseCalCycles, [&] { return (h.dut->reg_rdata_o & 0x18) != 0; });
  c.check(cycles >= 0, "calibration did not finish");
  int status = h.read(kAddrStatus);

  // let the walk back to the chosen pair end, then hold it
  h.run(3 * (constants.slew_cycles + 1));
  int code = popcount15(h.dut->mod_code_o);
  int phase = h.dut->mod_phase_o;
  h.run(10 * constants.slew_cycles);
  c.check(popcount15(h.dut->mod_code_o) == code && h.dut->mod_phase_o == phase && !h.dut->mod_slew_o,
          "pair moved after calibration ended");
  c.check(!h.dut->cal_fail_o && (status & 0x08), "calibration did not end done");
  c.check(code == expected_code && phase == expected_phase,
          "pair " + pair_text(code, phase) + " against " + pair_text(expected_code, expected_phase));
  c.check(((status & kStatusBound) != 0) == expected_bound,
          expected_bound ? "bound bit not set" : "walk ended on its bound");
  c.check(((h.read(kAddrStatus) >> kStatusPhaseShift) & 3) == phase, "live phase code read back wrong");
  c.check(!watch.in_crossing, "phase code changed while slew was asserted");
  c.check(!unlocked, "lock dropped during calibration");

  // in the warm mode the pair is stored unless the walk ended on its bound
  if (extra_mode & kModeWarm) {
    int word = h.read(table_address(16));
    if (expected_bound) {
      c.check((word & kEntryPairValid) == 0, "entry reads " + entry_text(word) + " after the bound");
    } else {
      c.check((word & ~0xf) == pair_entry(code, phase), "entry reads " + entry_text(word) + " after calibration");
    }
  }
  c.note("(pair " + pair_text(code, phase) + format(" after %.2f ms)", cycles * h.period * 1e-9));
}

// calibration again from the code that the first one ended on, so the walk steps down to a tie
void recalibration_down(const Params& p, const std::string& name, const Edges& edges, int expected_code) {
  Case c(name);
  Harness h(p);
  h.plant.tolerated = peak_edges(12, 0);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  auto finished = [&] { return (h.dut->reg_rdata_o & 0x18) != 0; };
  h.write(kAddrMode, kModeCal);
  c.check(h.run_until(kPhaseCalCycles, finished) >= 0, "first calibration did not finish");
  h.run(3 * (constants.slew_cycles + 1));
  int first = popcount15(h.dut->mod_code_o);
  c.check(first == 12, format("first calibration ended at code %.0f against 12", first));

  // clear the enable, then calibrate on the new edges
  h.write(kAddrMode, 0);
  h.run(100);
  h.plant.tolerated = edges;
  h.write(kAddrMode, kModeCal);
  long cycles = h.run_until(kPhaseCalCycles, finished);
  c.check(cycles >= 0, "second calibration did not finish");
  int status = h.read(kAddrStatus);
  h.run(3 * (constants.slew_cycles + 1));
  int code = popcount15(h.dut->mod_code_o);
  c.check(!h.dut->cal_fail_o && (status & 0x08), "second calibration did not end done");
  c.check(code == expected_code, format("code %.0f against %.0f", code, expected_code));
  c.check(h.locked(), "lock dropped during calibration");
  c.note(format("(code %.0f after %.2f ms)", code, cycles * h.period * 1e-9));
}

// a loss of reference while the walk measures at phase code 3 freezes every code, and the walk
// ends at the best pair once the reference is back
void phase_calibration_reference_lost(const Params& p) {
  Case c("phase_calibration_reference_lost");
  Harness h(p);
  h.plant.tolerated = peak_edges(5, 3);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  h.write(kAddrMode, kModeCal | kModePhase);
  if (!c.check(h.run_until(kPhaseCalCycles, [&] { return h.dut->mod_phase_o == 3; }) >= 0, "phase code 3 never tried")) {
    return;
  }
  h.run(1000);
  int code = h.dut->mod_code_o, phase = h.dut->mod_phase_o, trim = h.dut->replica_trim_o;
  bool moved = false, cleared = false, released = false;
  h.monitor = [&] {
    if (!h.dut->ref_lost_o) return;
    moved |= h.dut->mod_code_o != code || h.dut->mod_phase_o != phase || h.dut->replica_trim_o != trim;
    cleared |= h.dut->replica_clear_o;
    released |= !h.dut->pump_hold_o || !h.dut->mod_hold_o || !h.dut->force_pll_o;
  };
  h.ref_on = false;
  h.run(500);
  c.check(h.dut->ref_lost_o, "loss not declared");
  c.check(!moved && !cleared, "a code, the phase or the trim moved, or the replica was cleared, with the reference lost");
  c.check(!released, "pump, plates or holdover released with the reference lost");
  h.ref_on = true;
  c.check(h.run_until(constants.ref_return_cycles + 20, [&] { return !h.dut->ref_lost_o; }) >= 0, "loss not cleared");
  h.monitor = nullptr;
  long cycles = h.run_until(kPhaseCalCycles, [&] { return (h.dut->reg_rdata_o & 0x18) != 0; });
  c.check(cycles >= 0, "calibration did not finish after the return");
  h.run(3 * (constants.slew_cycles + 1));
  int final_code = popcount15(h.dut->mod_code_o);
  int final_phase = h.dut->mod_phase_o;
  c.check(!h.dut->cal_fail_o && final_code == 5 && final_phase == 3,
          "pair " + pair_text(final_code, final_phase) + " against (5, 3)");
  c.check(h.locked(), "lock dropped");
}

// the phase override drives the phase code with the mode off, waits for a walking code, and is
// refused while calibration runs
void phase_override(const Params& p) {
  Case c("phase_override");
  Harness h(p);
  h.plant.tolerated = peak_edges(5, 3);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  PhaseWatch watch;
  h.monitor = [&] { watch(*h.dut); };
  c.check(h.dut->mod_phase_o == 0, "phase code not 0 with the mode off and no override");

  // the code walks 0 to 3 first, and the phase follows once no plate crosses
  h.write(kAddrSens, kPhaseOverride | (2 << kPhaseShift) | kSensOverride | 3);
  h.run(2);
  c.check(h.dut->mod_phase_o == 0 && h.dut->mod_slew_o, "phase code moved as the code walk began");
  h.run_until(6 * (constants.slew_cycles + 2), [&] { return h.dut->mod_phase_o == 2; });
  c.check(h.dut->mod_phase_o == 2 && popcount15(h.dut->mod_code_o) == 3, "override pair (3, 2) not reached");
  c.check(((h.read(kAddrStatus) >> kStatusPhaseShift) & 3) == 2, "live phase code read back wrong");
  c.check(h.read(kAddrSens) == (kPhaseOverride | (2 << kPhaseShift) | kSensOverride | 3), "SENS read back wrong");

  // calibration is refused while the phase override is set
  h.write(kAddrSens, kPhaseOverride | (1 << kPhaseShift));
  h.run(4);
  c.check(h.dut->mod_phase_o == 1, "phase override 1 not taken");
  h.write(kAddrMode, kModeCal | kModePhase);
  c.check(h.read(kAddrError) == kErrOverride && (h.read(kAddrMode) & 2) == 0, "calibration enabled over a phase override");
  h.write(kAddrError, 0x3f);

  // a phase field beyond its bits is refused
  h.write(kAddrSens, 0x200);
  c.check(h.read(kAddrError) == kErrSens && h.dut->mod_phase_o == 1, "SENS bit 9 accepted");
  h.write(kAddrError, 0x3f);

  // without the override the phase code returns to 0 with the mode off
  h.write(kAddrSens, 0);
  h.run(4);
  c.check(h.dut->mod_phase_o == 0, "phase code not 0 once the override is cleared");

  // the phase override is refused while the phase mode calibrates
  h.run_until(6 * (constants.slew_cycles + 2), [&] { return popcount15(h.dut->mod_code_o) == 0 && !h.dut->mod_slew_o; });
  h.write(kAddrMode, kModeCal | kModePhase);
  h.run(100000);
  int before = h.read(kAddrSens);
  int phase = h.dut->mod_phase_o;
  h.write(kAddrSens, kPhaseOverride | (3 << kPhaseShift));
  c.check(h.read(kAddrSens) == before && h.read(kAddrError) == kErrOverride, "phase override taken during calibration");
  h.write(kAddrError, 0x3f);
  h.run(4);
  c.check(h.dut->mod_phase_o == phase, "a refused override moved the phase code");
  long cycles = h.run_until(kPhaseCalCycles, [&] { return (h.dut->reg_rdata_o & 0x18) != 0; });
  h.run(3 * (constants.slew_cycles + 1));
  c.check(cycles >= 0 && !h.dut->cal_fail_o && popcount15(h.dut->mod_code_o) == 5 && h.dut->mod_phase_o == 3,
          "calibration after the refused override did not end at (5, 3)");
  c.check(!watch.in_crossing, "phase code changed while slew was asserted");
  c.check(h.locked(), "lock dropped");
}

// calibration stops while the loop is out of lock and starts again after it
void calibration_interrupted(const Params& p) {
  Case c("calibration_interrupted_by_unlock");
  Harness h(p);
  h.plant.best_code = 4;
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  h.write(kAddrMode, kModeCal);
  h.run(150000);
  h.plant.forced_ratio = 66.0 / 64.0;
  c.check(h.run_until(4 * constants.lock_window_cycles, [&] { return !h.dut->lock_o; }) >= 0, "lock not lost");
  h.run(constants.slew_cycles + 2);
  int code = h.dut->mod_code_o;
  bool moved = false, cleared = false;
  h.monitor = [&] {
    moved |= h.dut->mod_code_o != code || h.dut->mod_slew_o;
    cleared |= h.dut->replica_clear_o;
  };
  h.run(20000);
  c.check(!moved && !cleared, "calibration went on out of lock");
  h.monitor = nullptr;
  h.plant.forced_ratio = 0.0;
  c.check(h.run_until(6 * kColdStartCycles, [&] { return h.locked(); }) >= 0, "no lock again");
  c.check(h.run_until(2000000, [&] { return (h.dut->reg_rdata_o & 0x18) != 0; }) >= 0, "calibration did not finish");
  h.run(3 * (constants.slew_cycles + 1));
  int final_code = popcount15(h.dut->mod_code_o);
  c.check(!h.dut->cal_fail_o && std::abs(final_code - 4) <= 1, format("code %.0f against best 4", final_code));
}

// a dead reference during band search parks the output low (R8)
void dead_reference_in_search(const Params& p) {
  Case c("dead_reference_in_search");
  Harness h(p);
  h.reset();
  h.write(kAddrRatio, 12);
  if (!c.check(h.run_until(kColdStartCycles, [&] { return h.state() == kCount && h.dut->band_o == 4; }) >= 0,
               "search never counted band 4")) {
    return;
  }
  h.ref_on = false;
  bool forced = false, unparked = false;
  h.monitor = [&] {
    forced |= h.dut->force_pll_o || h.dut->clk_sel_o == kSelVco;
    if (h.dut->ref_lost_o) unparked |= h.dut->clk_sel_o != kSelPark;
  };
  h.run(5000);
  c.check(h.dut->ref_lost_o, "loss not declared");
  c.check(!forced, "output forced onto the ring");
  c.check(!unparked, "output not parked low");
}

void reset_in(const Params& p, int target) {
  Case c(std::string("reset_in_") + kStateNames[target]);
  Harness h(p);
  if (!c.check(reach_state(h, target, 14), "state not reached")) return;
  h.dut->rst_ni = 0;
  h.dut->eval();
  c.check(h.dut->precharge_o && h.dut->pump_hold_o && !h.dut->lock_o && !h.dut->force_pll_o &&
              h.dut->clk_sel_o == kSelReference && h.dut->mod_code_o == 0 && !h.dut->cal_fail_o,
          "outputs not at their reset values during reset");
  h.run(3);
  c.check((h.read(kAddrRatio) & 31) == constants.ratio_reset && h.read(kAddrError) == 0, "registers not reset");
  h.dut->rst_ni = 1;
  h.dut->eval();
  long relock = h.run_until(kColdStartCycles, [&] { return h.locked(); });
  c.check(relock >= 0, "no lock within 10 us of the reset");
}

// bypass puts the reference on the output without touching the loop
void bypass_in_lock(const Params& p) {
  Case c("bypass_in_lock");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  bool dropped = false;
  h.monitor = [&] { dropped |= !h.dut->lock_o; };
  h.write(kAddrMode, 1);
  h.run(2);
  c.check(h.dut->clk_sel_o == kSelReference && h.state() == kLocked, "bypass did not select the reference alone");
  h.run(4 * constants.lock_window_cycles);
  h.write(kAddrMode, 0);
  h.run(2);
  c.check(h.dut->clk_sel_o == kSelVco, "vco not selected again");
  c.check(!dropped, "lock dropped by the bypass");
}

// each bad write keeps the last good value and raises its error bit
void bad_writes(const Params& p) {
  Case c("bad_register_writes");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  struct Write {
    const char* what;
    int address, data, read_address, error;
  };
  const Write writes[] = {
      {"N = 11", kAddrRatio, 11, kAddrRatio, kErrRatio},
      {"N = 19", kAddrRatio, 19, kAddrRatio, kErrRatio},
      {"band override 9", kAddrBand, kBandOverride | 9, kAddrBand, kErrBand},
      {"icode override 8", kAddrIcode, kIcodeOverride | 8, kAddrIcode, kErrIcode},
      {"sensitivity override 16", kAddrSens, kSensOverride | 16, kAddrSens, kErrSens},
  };
  for (const Write& w : writes) {
    int before = h.read(w.read_address);
    h.write(w.address, w.data);
    c.check(h.read(w.read_address) == before, std::string(w.what) + ": value not kept");
    c.check(h.read(kAddrError) == w.error, std::string(w.what) + ": error bit not raised alone");
    c.check(h.read(kAddrStatus) & 0x20, std::string(w.what) + ": status bit not raised");
    h.write(kAddrError, 0x3f);
    c.check(h.read(kAddrError) == 0, std::string(w.what) + ": error not cleared");
  }
  c.check(h.locked(), "lock dropped by a rejected write");

  // overrides while calibration runs
  h.write(kAddrMode, kModeCal);
  const Write during[] = {
      {"sensitivity override in calibration", kAddrSens, kSensOverride | 3, kAddrSens, kErrOverride},
      {"band override in calibration", kAddrBand, kBandOverride | 2, kAddrBand, kErrOverride},
      {"icode override in calibration", kAddrIcode, kIcodeOverride | 2, kAddrIcode, kErrOverride},
  };
  for (const Write& w : during) {
    int before = h.read(w.read_address);
    h.write(w.address, w.data);
    c.check(h.read(w.read_address) == before, std::string(w.what) + ": value not kept");
    c.check(h.read(kAddrError) == w.error, std::string(w.what) + ": error bit not raised alone");
    h.write(kAddrError, 0x3f);
  }
  c.check(h.state() == kLocked, "a rejected override restarted the loop");

  // a good write still lands
  h.write(kAddrMode, 0);
  h.write(kAddrIcode, kIcodeOverride | 6);
  c.check(h.dut->icode_o == 6 && h.read(kAddrError) == 0, "good icode override refused");
}

// loss of lock at a count difference of 2, and none at 1
void unlock_difference(const Params& p) {
  Case c("unlock_at_difference_2");
  Harness h(p);
  if (!c.check(start_and_lock(h, 16) >= 0, "no lock before the case")) return;
  h.plant.forced_ratio = 64.5 / 64.0;
  bool dropped = false;
  h.monitor = [&] { dropped |= !h.dut->lock_o; };
  h.run(20 * constants.lock_window_cycles);
  c.check(!dropped, "lock dropped at a difference of 1");
  h.plant.forced_ratio = 65.5 / 64.0;
  long lost = h.run_until(4 * constants.lock_window_cycles, [&] { return !h.dut->lock_o; });
  c.check(lost >= 0, "lock kept at a difference of 2");
  h.plant.forced_ratio = 0.0;
  h.monitor = nullptr;
}

// warm restart

std::vector<int> read_table(Harness& h) {
  std::vector<int> words;
  for (int ratio = constants.ratio_min; ratio <= constants.ratio_max; ++ratio) words.push_back(h.read(table_address(ratio)));
  return words;
}

bool cal_finished(const Harness& h) { return (h.dut->reg_rdata_o & (kStatusDone | kStatusFail)) != 0; }

// Sequencer states in the order entered from the first Precharge on, with the cycles spent in each.
// The state is read only while the register port rests on STATUS.
struct StateTrace {
  std::vector<int> states;
  std::vector<long> cycles;

  void operator()(const Harness& h) {
    if (h.dut->reg_addr_i != kAddrStatus) return;
    int state = h.state();
    if (states.empty() && state != kPrecharge) return;
    if (states.empty() || states.back() != state) {
      states.push_back(state);
      cycles.push_back(0);
    }
    ++cycles.back();
  }

  std::string text() const {
    std::string joined;
    for (int state : states) joined += (joined.empty() ? "" : " ") + std::string(state < 7 ? kStateNames[state] : "?");
    return "(" + joined + ")";
  }
};

const std::vector<int> kTrialPath = {kPrecharge, kSettle, kCount, kLoad, kAcquire, kLocked};
const std::vector<int> kSearchPath = {kPrecharge, kSettle, kCount, kSettle, kCount, kSettle, kCount, kLoad, kAcquire, kLocked};
const std::vector<int> kRefusedPath = {kPrecharge, kSettle, kCount, kSettle, kCount, kSettle, kCount, kSettle, kCount,
                                       kLoad, kAcquire, kLocked};
const std::vector<int> kOverridePath = {kPrecharge, kLoad, kAcquire, kLocked};

// the precharge output from its first rise: it may fall once, and must never rise again
struct PrechargeWatch {
  bool risen = false, fell = false, rose_again = false;

  void operator()(const Vpll_ctrl& dut) {
    if (dut.precharge_o) {
      rose_again |= fell;
      risen = true;
    } else if (risen) {
      fell = true;
    }
  }
};

// pairs at which the replica is cleared for a measurement, each once, in order
struct MeasuredPairs {
  std::vector<std::pair<int, int>> pairs;
  int lowest_code = 16;

  void operator()(const Vpll_ctrl& dut) {
    if (!dut.replica_clear_o) return;
    std::pair<int, int> pair{popcount15(dut.mod_code_o), dut.mod_phase_o};
    lowest_code = std::min(lowest_code, pair.first);
    if (std::find(pairs.begin(), pairs.end(), pair) == pairs.end()) pairs.push_back(pair);
  }
};

std::string pair_text(const std::pair<int, int>& pair) { return pair_text(pair.first, pair.second); }

// reset, set the mode, and lock at the reset ratio, whose band is then stored
bool warm_start(Harness& h, int mode) {
  h.reset();
  h.write(kAddrMode, mode);
  return h.run_until(kColdStartCycles, [&] { return h.locked(); }) >= 0;
}

// write a new ratio and run to lock, returning the cycles from the write, or -1
long relock_at(Harness& h, int ratio, long limit = 3 * kColdStartCycles) {
  long start = h.cycle;
  h.write(kAddrRatio, ratio);
  h.run(2);
  return h.run_until(limit, [&] { return h.locked(); }) < 0 ? -1 : h.cycle - start;
}

// calibrate at the ratio in force, then turn calibration off, which leaves the pair stored
bool store_pair(Harness& h, Case& c, int mode, int ratio, int code, int phase) {
  h.write(kAddrMode, mode | kModeCal);
  long cycles = h.run_until(kPhaseCalCycles, [&] { return cal_finished(h); });
  h.run(3 * (constants.slew_cycles + 1));
  bool done = cycles >= 0 && (h.read(kAddrStatus) & (kStatusDone | kStatusFail)) == kStatusDone;
  h.write(kAddrMode, mode);
  int word = h.read(table_address(ratio));
  return c.check(done && (word & ~0xf) == pair_entry(code, phase),
                 "calibration at N = " + std::to_string(ratio) + " left entry " + entry_text(word) + " against pair " +
                     pair_text(code, phase));
}

// lock in the warm mode with the pair (2, 1) calibrated and stored at N = 16
bool start_with_pair(Harness& h, Case& c, int mode) {
  h.plant.tolerated = peak_edges(2, 1);
  return c.check(warm_start(h, mode), "no lock before the case") && store_pair(h, c, mode, 16, 2, 1);
}

// walk the code in force through the sensitivity override, then release the override
void move_code(Harness& h, int code) {
  h.write(kAddrSens, kSensOverride | code);
  h.run_until(20 * (constants.slew_cycles + 2),
              [&] { return popcount15(h.dut->mod_code_o) == code && !h.dut->mod_slew_o; });
  h.write(kAddrSens, 0);
  h.run(4);
}

// fb count of a band at vmid over a band count window, unrounded, with every band scaled
double vmid_count(const Params& p, double scale, int band, int ratio) {
  return constants.band_count_cycles * scale * p.band_centre_hz[band] / (ratio * p.ref_hz);
}

// the band that the search ends on, from unrounded counts
int searched_band(const Params& p, double scale, int ratio) {
  int band = 0;
  for (int bit = 2; bit >= 0; --bit) {
    if (vmid_count(p, scale, band | (1 << bit), ratio) <= constants.band_count_cycles) band |= 1 << bit;
  }
  return band;
}

bool output_at(const Harness& h, const Params& p, int ratio) {
  return std::fabs(h.output_hz() / (ratio * p.ref_hz) - 1.0) < 0.01;
}

// The mode off searches in full at a new N but still writes the table, which the mode then uses.
void warm_off_full_search(const Params& p) {
  Case c("warm_off_full_search_stores_bands");
  Harness h(p);
  if (!c.check(warm_start(h, 0), "no lock before the case")) return;
  int band16 = h.dut->band_o;
  int word = h.read(table_address(16));
  c.check(word == band_entry(band16), "entry of N = 16 reads " + entry_text(word) + " after a search on band " +
                                         std::to_string(band16));
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  int band13 = h.dut->band_o;
  word = h.read(table_address(13));
  c.check(word == band_entry(band13), "entry of N = 13 reads " + entry_text(word) + " after a search on band " +
                                         std::to_string(band13));
  StateTrace trace;
  h.monitor = [&] { trace(h); };
  c.check(relock_at(h, 16) >= 0, "no lock at N = 16 again");
  c.check(trace.states == kSearchPath, "path " + trace.text() + " with the mode off, not a full search");

  // turned on, the mode tries the band learnt with it off
  h.write(kAddrMode, kModeWarm);
  c.check(h.read(kAddrMode) == kModeWarm, "MODE reads " + std::to_string(h.read(kAddrMode)) + " against 8");
  trace = StateTrace();
  c.check(relock_at(h, 13) >= 0, "no lock at N = 13 with the mode on");
  h.monitor = nullptr;
  c.check(trace.states == kTrialPath && h.dut->band_o == band13,
          "path " + trace.text() + format(" on band %.0f against one trial of band %.0f", h.dut->band_o, band13));
}

void warm_without_entry(const Params& p) {
  Case c("warm_new_ratio_without_entry_searches");
  Harness h(p);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  int band16 = h.dut->band_o;
  c.check(h.read(table_address(13)) == 0, "entry of N = 13 set before any lock there");
  StateTrace trace;
  h.monitor = [&] { trace(h); };
  long cycles = relock_at(h, 13);
  h.monitor = nullptr;
  if (!c.check(cycles >= 0, "no lock at N = 13")) return;
  c.check(trace.states == kSearchPath, "path " + trace.text() + " against a full search");
  c.check(h.dut->band_o == searched_band(p, 1.0, 13),
          format("band %.0f against the search's band %.0f", h.dut->band_o, searched_band(p, 1.0, 13)));
  c.check(output_at(h, p, 13), format("output %.4g GHz against 3.25 GHz", h.output_hz() / 1e9));
  std::vector<int> words = read_table(h);
  for (int ratio = constants.ratio_min; ratio <= constants.ratio_max; ++ratio) {
    int expected = ratio == 13 ? band_entry(h.dut->band_o) : ratio == 16 ? band_entry(band16) : 0;
    int word = words[ratio - constants.ratio_min];
    c.check(word == expected, "entry of N = " + std::to_string(ratio) + " reads " + entry_text(word) + " against " +
                                  entry_text(expected));
  }
  c.note(format("(lock %.2f us after the new N, band %.0f)", cycles * h.period * 1e-6, h.dut->band_o));
}

void warm_with_entry(const Params& p) {
  Case c("warm_new_ratio_with_entry_one_trial");
  Harness h(p);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  int stored = h.read(table_address(16));
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  StateTrace trace;
  h.monitor = [&] { trace(h); };
  long cycles = relock_at(h, 16);
  h.monitor = nullptr;
  if (!c.check(cycles >= 0, "no lock at N = 16 again")) return;
  c.check(trace.states == kTrialPath, "path " + trace.text() + " against one trial");
  c.check(!trace.cycles.empty() && trace.cycles[0] >= constants.precharge_cycles,
          format("%.0f cycles of precharge before the trial", trace.cycles.empty() ? 0 : trace.cycles[0]));
  c.check((stored & kEntryBandValid) && h.dut->band_o == (stored & 7),
          format("band %.0f loaded from entry ", h.dut->band_o) + entry_text(stored));
  c.check(h.dut->icode_o == constants.icode_table[h.dut->band_o], "pump current code not the band table's");
  c.check(h.read(table_address(16)) == stored, "entry changed by an accepted trial");
  h.run(3 * constants.lock_window_cycles);
  c.check(h.locked() && output_at(h, p, 16), format("output %.4g GHz against 4.0 GHz", h.output_hz() / 1e9));
  c.note(format("(lock %.2f us after the new N, band %.0f)", cycles * h.period * 1e-6, h.dut->band_o));
}

// A stored band that has drifted out of the search's reach is refused after one count, and the
// search goes on from Settle under the same precharge.
void warm_refused(const Params& p) {
  Case c("warm_stored_band_refused");
  Harness h(p);
  h.plant.tolerated = peak_edges(2, 1);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  if (!store_pair(h, c, kModeWarm, 16, 2, 0)) return;
  int stored = h.read(table_address(16));
  int band = stored & 7;
  if (!c.check(band != 0, "band 0 stored at N = 16, which no count refuses")) return;
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;

  // every band drifts fast, so that the stored band counts 67 of 64 at N = 16
  h.plant.band_scale = 67.0 / vmid_count(p, 1.0, band, 16);
  int expected = searched_band(p, h.plant.band_scale, 16);
  StateTrace trace;
  PrechargeWatch precharge;
  int after_refusal = -1;
  h.monitor = [&] {
    trace(h);
    precharge(*h.dut);
    if (after_refusal < 0 && trace.states.size() == 4) after_refusal = h.read(table_address(16));
  };
  long cycles = relock_at(h, 16);
  h.monitor = nullptr;
  c.check(cycles >= 0, "no lock after the refusal");
  c.check(trace.states == kRefusedPath,
          "path " + trace.text() + " against the trial, then a search without a second precharge");
  c.check(!precharge.rose_again, "precharge rose again after it fell");
  c.check(after_refusal >= 0 && (after_refusal & (kEntryBandValid | kEntryPairValid)) == 0,
          "entry after the refusal reads " + (after_refusal < 0 ? std::string("nothing") : entry_text(after_refusal)) +
              ", from " + entry_text(stored));
  int word = h.read(table_address(16));
  c.check(h.dut->band_o == expected && (word & (kEntryBandValid | kEntryPairValid | 7)) == band_entry(expected),
          format("band %.0f loaded and entry ", h.dut->band_o) + entry_text(word) +
              format(" against band %.0f and no pair", expected));
  if (cycles >= 0) {
    c.note(format("(band %.0f refused, band %.0f loaded, lock %.2f us after the new N)", band, h.dut->band_o,
                  cycles * h.period * 1e-6));
  }
}

void warm_drift_accepted(const Params& p) {
  Case c("warm_stored_band_accepted_after_drift");
  Harness h(p);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  int stored = h.read(table_address(16));
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;

  // every band drifts, so that the stored band counts 63.5 of 64 at N = 16
  h.plant.band_scale = 63.5 / vmid_count(p, 1.0, stored & 7, 16);
  StateTrace trace;
  h.monitor = [&] { trace(h); };
  long cycles = relock_at(h, 16);
  h.monitor = nullptr;
  c.check(cycles >= 0, "no lock at N = 16 again");
  c.check(trace.states == kTrialPath && h.dut->band_o == (stored & 7),
          "path " + trace.text() + format(" on band %.0f against one trial of ", h.dut->band_o) + entry_text(stored));
  c.check(h.read(table_address(16)) == stored, "entry changed by an accepted trial");
  c.note(format("(bands scaled by %.4f)", h.plant.band_scale));
}

// Band 7 is kept at any lower count and band 0 at any higher one, as the search keeps them.
void warm_end_bands(const Params& p) {
  Case c("warm_end_bands_accepted_beyond_a_step");
  Harness h(p);

  // slow bands put N = 18 in band 7, and fast ones N = 12 in band 0
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  if (!c.check(searched_band(p, 1.0, 18) == 7 && searched_band(p, 1.0, 12) == 0,
               "the plant's bands do not put N = 18 in band 7 and N = 12 in band 0")) {
    return;
  }
  if (!c.check(relock_at(h, 18) >= 0 && h.dut->band_o == 7, "N = 18 not locked on band 7")) return;
  if (!c.check(relock_at(h, 12) >= 0 && h.dut->band_o == 0, "N = 12 not locked on band 0")) return;

  // every band 5% slow at N = 18 and 5% fast at N = 12, several counts beyond the window
  const struct {
    int ratio;
    double scale;
    int band;
  } trials[] = {{18, 0.95, 7}, {12, 1.05, 0}};
  for (const auto& trial : trials) {
    h.plant.band_scale = trial.scale;
    StateTrace trace;
    h.monitor = [&] { trace(h); };
    long cycles = relock_at(h, trial.ratio);
    h.monitor = nullptr;
    c.check(cycles >= 0 && trace.states == kTrialPath && h.dut->band_o == trial.band,
            "N = " + std::to_string(trial.ratio) + ": path " + trace.text() +
                format(" on band %.0f against one trial of band %.0f", h.dut->band_o, trial.band) +
                format(" counting %.1f", vmid_count(p, trial.scale, trial.band, trial.ratio)));
  }
}

// every N: a warm restart on its accepted band locks within 3 us of the new N
void warm_lock_time(const Params& p, int ratio) {
  Case c("warm_lock_within_3us_n" + std::to_string(ratio));
  Harness h(p);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  if (ratio != constants.ratio_reset && !c.check(relock_at(h, ratio) >= 0, "no lock at the first visit")) return;
  int stored = h.read(table_address(ratio));
  int learnt = h.dut->band_o;
  int other = ratio == constants.ratio_reset ? 13 : constants.ratio_reset;
  if (!c.check(relock_at(h, other) >= 0, "no lock at N = " + std::to_string(other))) return;
  StateTrace trace;
  h.monitor = [&] { trace(h); };
  long cycles = relock_at(h, ratio, kColdStartCycles);
  h.monitor = nullptr;
  c.check(stored == band_entry(learnt), "entry after the first visit reads " + entry_text(stored) +
                                            format(" against band %.0f", learnt));
  c.check(trace.states == kTrialPath && h.dut->band_o == learnt,
          "path " + trace.text() + format(" on band %.0f against one trial of band %.0f", h.dut->band_o, learnt));
  c.check(cycles >= 0 && cycles <= kWarmLockCycles,
          cycles < 0 ? std::string("no lock within 10 us of the new N")
                     : format("lock %.0f cycles after the new N, against %.0f", cycles, kWarmLockCycles));
  if (cycles < 0) return;
  h.run(3 * constants.lock_window_cycles);
  c.check(h.locked() && output_at(h, p, ratio), format("output %.4g GHz against %.4g GHz", h.output_hz() / 1e9,
                                                       ratio * p.ref_hz / 1e9));
  c.note(format("(lock %.2f us after the new N, band %.0f)", cycles * h.period * 1e-6, h.dut->band_o));
}

// The best code moves up by one after the pair (2, 1) is stored, and the calibration that follows
// a warm restart starts from the stored pair.
void warm_pair_calibration(const Params& p, bool phase_mode) {
  Case c(phase_mode ? "warm_phase_calibration_from_stored_pair" : "warm_calibration_from_stored_code");
  Harness h(p);
  int mode = kModeWarm | (phase_mode ? kModePhase : 0);
  int phase = phase_mode ? 1 : 0;
  h.plant.tolerated = peak_edges(2, 1);
  if (!c.check(warm_start(h, mode), "no lock before the case")) return;
  if (!store_pair(h, c, mode, 16, 2, phase)) return;
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;

  h.plant.tolerated = peak_edges(3, 1);
  MeasuredPairs measured;
  h.monitor = [&] { measured(*h.dut); };
  long start = h.cycle;
  h.write(kAddrRatio, 16);
  h.write(kAddrMode, mode | kModeCal);
  long cycles = h.run_until(kPhaseCalCycles, [&] { return cal_finished(h); });
  h.monitor = nullptr;
  long finished = h.cycle - start;
  h.run(3 * (constants.slew_cycles + 1));
  int status = h.read(kAddrStatus);
  std::pair<int, int> pair{popcount15(h.dut->mod_code_o), h.dut->mod_phase_o};
  c.check(cycles >= 0 && (status & (kStatusDone | kStatusFail)) == kStatusDone, "calibration did not end done");
  c.check((status & kStatusBound) == 0, "calibration ended on its bound");
  c.check(std::abs(pair.first - 3) <= 1 && pair.second == phase,
          "pair " + pair_text(pair) + " against the best " + pair_text(3, phase) + " within one code");
  c.check(!measured.pairs.empty() && measured.lowest_code >= 1,
          format("code %.0f measured, below the stored code's neighbour", measured.lowest_code));
  std::pair<int, int> first = phase_mode ? std::pair<int, int>{2, 1} : std::pair<int, int>{1, 0};
  c.check(!measured.pairs.empty() && measured.pairs.front() == first,
          "first pair measured " + (measured.pairs.empty() ? std::string("none") : pair_text(measured.pairs.front())) +
              " against " + pair_text(first));
  int word = h.read(table_address(16));
  c.check((word & ~0xf) == pair_entry(pair.first, pair.second),
          "entry reads " + entry_text(word) + " after calibration ended on " + pair_text(pair));
  c.check(h.locked(), "lock dropped");
  c.note("(pair " + pair_text(pair) + format(", %.0f pairs measured, done %.2f ms after the new N)",
                                             measured.pairs.size(), finished * h.period * 1e-9));
}

// Calibration enabled again at the same N walks to the stored pair and ends there in one round.
void warm_recalibration(const Params& p) {
  Case c("warm_recalibration_from_stored_pair");
  Harness h(p);
  int mode = kModeWarm | kModePhase;
  if (!start_with_pair(h, c, mode)) return;
  move_code(h, 0);
  c.check(popcount15(h.dut->mod_code_o) == 0, "code 0 not in force before the calibration");

  MeasuredPairs measured;
  h.monitor = [&] { measured(*h.dut); };
  h.write(kAddrMode, mode | kModeCal);
  long cycles = h.run_until(kPhaseCalCycles, [&] { return cal_finished(h); });
  h.monitor = nullptr;
  h.run(3 * (constants.slew_cycles + 1));
  int status = h.read(kAddrStatus);
  std::pair<int, int> pair{popcount15(h.dut->mod_code_o), h.dut->mod_phase_o};
  c.check(cycles >= 0 && (status & (kStatusDone | kStatusFail)) == kStatusDone && (status & kStatusBound) == 0,
          "calibration did not end done within its bound");
  c.check(pair == std::pair<int, int>{2, 1}, "pair " + pair_text(pair) + " against (2, 1)");
  c.check(!measured.pairs.empty() && measured.pairs.front() == std::pair<int, int>{2, 1},
          "first pair measured " + (measured.pairs.empty() ? std::string("none") : pair_text(measured.pairs.front())) +
              " against the stored (2, 1)");
  c.check(measured.lowest_code >= 1, format("code %.0f measured on the way to the stored pair", measured.lowest_code));

  // one round: the stored pair and its six neighbours
  c.check(measured.pairs.size() <= 7, format("%.0f pairs measured against at most 7", measured.pairs.size()));
  c.note(format("(%.0f pairs measured in %.2f ms)", measured.pairs.size(), cycles * h.period * 1e-9));
}

void warm_phase_cleared(const Params& p) {
  Case c("warm_phase_mode_cleared_restores_k_only");
  Harness h(p);
  h.plant.tolerated = peak_edges(2, 1);
  if (!c.check(warm_start(h, kModeWarm | kModePhase), "no lock before the case")) return;
  if (!store_pair(h, c, kModeWarm | kModePhase, 16, 2, 1)) return;
  h.write(kAddrMode, kModeWarm);
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  move_code(h, 0);
  c.check(popcount15(h.dut->mod_code_o) == 0 && h.dut->mod_phase_o == 0, "pair (0, 0) not in force at N = 13");

  bool phase_moved = false;
  h.monitor = [&] { phase_moved |= h.dut->mod_phase_o != 0; };
  if (!c.check(relock_at(h, 16) >= 0, "no lock at N = 16 again")) return;
  h.run_until(6 * (constants.slew_cycles + 2), [&] { return popcount15(h.dut->mod_code_o) == 2 && !h.dut->mod_slew_o; });
  c.check(popcount15(h.dut->mod_code_o) == 2, format("code %.0f against the stored 2", popcount15(h.dut->mod_code_o)));

  // a k calibration from the restored code stores phase 0
  h.write(kAddrMode, kModeWarm | kModeCal);
  long cycles = h.run_until(kPhaseCalCycles, [&] { return cal_finished(h); });
  h.run(3 * (constants.slew_cycles + 1));
  h.monitor = nullptr;
  int status = h.read(kAddrStatus);
  c.check(cycles >= 0 && (status & (kStatusDone | kStatusFail)) == kStatusDone && popcount15(h.dut->mod_code_o) == 2,
          format("k calibration did not end done on code 2 (code %.0f)", popcount15(h.dut->mod_code_o)));
  c.check(!phase_moved, "phase code left 0 with the phase mode off");
  int word = h.read(table_address(16));
  c.check((word & ~0xf) == pair_entry(2, 0), "entry reads " + entry_text(word) + " against pair (2, 0)");
}

void warm_band_override(const Params& p) {
  Case c("warm_band_override_loaded_not_stored");
  Harness h(p);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  int stored16 = h.read(table_address(16));
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  int stored13 = h.read(table_address(13));
  h.write(kAddrBand, kBandOverride | 6);
  h.run(2);
  c.check(h.run_until(kColdStartCycles, [&] { return h.state() == kAcquire; }) >= 0 && h.dut->band_o == 6,
          "override band 6 not loaded at N = 13");
  h.run(8);
  c.check(h.read(table_address(13)) == stored13, "entry of N = 13 reads " + entry_text(h.read(table_address(13))) +
                                                     " after the override, against " + entry_text(stored13));
  StateTrace trace;
  h.monitor = [&] { trace(h); };
  long cycles = relock_at(h, 16);
  h.monitor = nullptr;
  c.check(cycles >= 0, "no lock at N = 16 on the override band");
  c.check(trace.states == kOverridePath && h.dut->band_o == 6,
          "path " + trace.text() + format(" on band %.0f against the override band 6 with no trial", h.dut->band_o));
  c.check(h.read(table_address(16)) == stored16, "entry of N = 16 reads " + entry_text(h.read(table_address(16))) +
                                                     " after the override, against " + entry_text(stored16));
}

// an override of the code or the phase code in force at a warm restart keeps its codes
void warm_code_overrides(const Params& p) {
  Case c("warm_code_overrides_kept");
  Harness h(p);
  int mode = kModeWarm | kModePhase;
  if (!start_with_pair(h, c, mode)) return;
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  h.write(kAddrSens, kPhaseOverride | (3 << kPhaseShift) | kSensOverride | 4);
  h.run_until(8 * (constants.slew_cycles + 2),
              [&] { return popcount15(h.dut->mod_code_o) == 4 && h.dut->mod_phase_o == 3 && !h.dut->mod_slew_o; });
  c.check(popcount15(h.dut->mod_code_o) == 4 && h.dut->mod_phase_o == 3, "override pair (4, 3) not reached");

  bool moved = false;
  h.monitor = [&] {
    moved |= h.dut->mod_slew_o || popcount15(h.dut->mod_code_o) != 4 || h.dut->mod_phase_o != 3;
  };
  c.check(relock_at(h, 16) >= 0, "no lock at N = 16 with both overrides");
  h.run(3 * (constants.slew_cycles + 2));
  c.check(!moved, "a code moved at the warm restart with both overrides in force");

  // the phase override alone, with the code left at 4 by the released sensitivity override
  h.write(kAddrSens, kPhaseOverride | (3 << kPhaseShift));
  h.run(4);
  c.check(relock_at(h, 13) >= 0 && relock_at(h, 16) >= 0, "no lock with the phase override alone");
  h.run(3 * (constants.slew_cycles + 2));
  h.monitor = nullptr;
  c.check(!moved, format("a code moved at the warm restart with the phase override in force (pair (%.0f, %.0f))",
                         popcount15(h.dut->mod_code_o), h.dut->mod_phase_o));

  // the override cancelled the walk to the stored pair, so its release starts none
  h.write(kAddrSens, 0);
  h.run(3 * (constants.slew_cycles + 2));
  c.check(popcount15(h.dut->mod_code_o) == 4, format("code walked to %.0f once the override was released",
                                                     popcount15(h.dut->mod_code_o)));
  int word = h.read(table_address(16));
  c.check((word & ~0xf) == pair_entry(2, 1), "entry reads " + entry_text(word) + " against pair (2, 1)");
}

void warm_clear_in_walk(const Params& p) {
  Case c("warm_table_clear_stops_walk");
  Harness h(p);
  int mode = kModeWarm | kModePhase;
  if (!start_with_pair(h, c, mode)) return;
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  move_code(h, 12);
  if (!c.check(relock_at(h, 16) >= 0, "no lock at N = 16 again")) return;
  if (!c.check(h.run_until(6 * (constants.slew_cycles + 2), [&] { return popcount15(h.dut->mod_code_o) == 8; }) >= 0,
               "walk from code 12 to the stored 2 never reached code 8")) {
    return;
  }
  h.write(kAddrMode, mode | kModeClear);
  c.check(h.read(kAddrMode) == mode, format("MODE reads %.0f after the clear", h.read(kAddrMode)));

  // the crossing in flight ends, and no other starts
  h.run(2 * (constants.slew_cycles + 2));
  bool moved = false;
  h.monitor = [&] { moved |= h.dut->mod_slew_o || popcount15(h.dut->mod_code_o) != 8; };
  h.run(3 * (constants.slew_cycles + 2));
  h.monitor = nullptr;
  c.check(!moved, format("walk went on after the clear (code %.0f)", popcount15(h.dut->mod_code_o)));
  std::vector<int> words = read_table(h);
  for (int ratio = constants.ratio_min; ratio <= constants.ratio_max; ++ratio) {
    int word = words[ratio - constants.ratio_min];
    c.check((word & (kEntryBandValid | kEntryPairValid)) == 0,
            "entry of N = " + std::to_string(ratio) + " reads " + entry_text(word) + " after the clear");
  }
}

void warm_ratio_in_walk(const Params& p) {
  Case c("warm_new_ratio_ends_walk");
  Harness h(p);
  int mode = kModeWarm | kModePhase;

  // pair (2, 1) at N = 16, and (3, 2) at N = 13 from a calibration that starts on (2, 1)
  if (!start_with_pair(h, c, mode)) return;
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  h.plant.tolerated = peak_edges(3, 2);
  if (!store_pair(h, c, mode, 13, 3, 2)) return;

  move_code(h, 12);
  if (!c.check(relock_at(h, 16) >= 0, "no lock at N = 16 again")) return;
  if (!c.check(h.run_until(6 * (constants.slew_cycles + 2), [&] { return popcount15(h.dut->mod_code_o) == 8; }) >= 0,
               "walk from code 12 to the stored 2 never reached code 8")) {
    return;
  }
  bool moved = false;
  h.monitor = [&] { moved |= popcount15(h.dut->mod_code_o) != 8; };
  long cycles = relock_at(h, 13);
  h.monitor = nullptr;
  c.check(cycles >= 0, "no lock at N = 13 again");
  c.check(!moved, format("walk went on after the new N (code %.0f at lock)", popcount15(h.dut->mod_code_o)));
  h.run_until(8 * (constants.slew_cycles + 2),
              [&] { return popcount15(h.dut->mod_code_o) == 3 && h.dut->mod_phase_o == 2 && !h.dut->mod_slew_o; });
  c.check(popcount15(h.dut->mod_code_o) == 3 && h.dut->mod_phase_o == 2,
          format("pair (%.0f, %.0f) against the pair (3, 2) of N = 13", popcount15(h.dut->mod_code_o), h.dut->mod_phase_o));
}

// a loss of reference during the trial parks the output, keeps the table, and the trial is tried
// again once the reference is back
void warm_loss_in_trial(const Params& p) {
  Case c("warm_reference_lost_in_trial");
  Harness h(p);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  int stored = h.read(table_address(16));
  if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
  std::vector<int> before = read_table(h);
  h.write(kAddrRatio, 16);
  if (!c.check(h.run_until(kColdStartCycles, [&] { return h.state() == kCount; }) >= 0, "trial never counted")) return;
  h.run(20);
  h.ref_on = false;
  h.run(500);
  c.check(h.dut->ref_lost_o && h.dut->clk_sel_o == kSelPark, "loss not declared, or output not parked");
  c.check(read_table(h) == before, "table changed by the loss");
  h.ref_on = true;
  StateTrace trace;
  h.monitor = [&] { trace(h); };
  long relock = h.run_until(3 * kColdStartCycles, [&] { return h.locked(); });
  h.monitor = nullptr;
  c.check(relock >= 0, "no lock after the return");
  c.check(trace.states == kTrialPath && h.dut->band_o == (stored & 7),
          "path " + trace.text() + format(" on band %.0f after the return against one trial of ", h.dut->band_o) +
              entry_text(stored));
  c.check(read_table(h) == before, "table changed by the warm restart after the return");
  if (relock >= 0) c.note(format("(lock %.2f us after the return)", relock * h.period * 1e-6));
}

// entries read back the band and pair stored, take no write, and are cleared by reset
void warm_table_fields(const Params& p) {
  Harness h(p);
  int mode = kModeWarm | kModePhase;
  h.plant.tolerated = peak_edges(2, 1);
  {
    Case c("warm_table_read_back");
    if (!c.check(warm_start(h, mode), "no lock before the case")) return;
    int band16 = h.dut->band_o;
    if (!store_pair(h, c, mode, 16, 2, 1)) return;
    if (!c.check(relock_at(h, 13) >= 0, "no lock at N = 13")) return;
    int band13 = h.dut->band_o;
    std::vector<int> words = read_table(h);
    for (int ratio = constants.ratio_min; ratio <= constants.ratio_max; ++ratio) {
      int expected = ratio == 16 ? band_entry(band16) | pair_entry(2, 1) : ratio == 13 ? band_entry(band13) : 0;
      int word = words[ratio - constants.ratio_min];
      c.check(word == expected, "entry of N = " + std::to_string(ratio) + " reads " + entry_text(word) + " against " +
                                    entry_text(expected));
    }
    c.check(h.read(kAddrTable + 7) == 0, format("address 15 reads %.0f", h.read(kAddrTable + 7)));
    c.check(h.read(kAddrMode) == mode, format("MODE reads %.0f against %.0f", h.read(kAddrMode), mode));

    // every write to the table sets ERROR bit 5 alone and changes nothing
    for (int address = kAddrTable; address <= kAddrTable + 7; ++address) {
      h.write(address, 0x7ff);
      c.check(h.read(kAddrError) == kErrReadOnly && read_table(h) == words,
              format("write to address %.0f: ERROR reads %.0f, or the table changed", address, h.read(kAddrError)));
      h.write(kAddrError, 0x3f);
    }

    // a MODE write refused for an override in force clears nothing
    h.write(kAddrSens, kSensOverride | 2);
    h.write(kAddrMode, mode | kModeCal | kModeClear);
    c.check(h.read(kAddrError) == kErrOverride && h.read(kAddrMode) == mode && read_table(h) == words,
            "refused MODE write changed the mode or the table, or did not raise ERROR bit 4 alone");
    h.write(kAddrError, 0x3f);
    h.write(kAddrSens, 0);
  }
  {
    Case c("warm_table_cleared_by_reset");
    std::vector<int> words = read_table(h);
    c.check(std::count(words.begin(), words.end(), 0) < static_cast<long>(words.size()), "table empty before the reset");
    std::vector<int> empty(words.size(), 0);
    h.dut->rst_ni = 0;
    h.dut->eval();
    c.check(read_table(h) == empty && h.read(kAddrTable + 7) == 0, "table not zero during reset");
    h.run(3);
    h.dut->rst_ni = 1;
    h.dut->eval();
    h.run(constants.precharge_cycles / 2);
    c.check(read_table(h) == empty && h.read(kAddrMode) == 0, "table or MODE not zero after reset");
  }
}

void warm_cal_fail(const Params& p) {
  Case c("warm_cal_fail_clears_pair");
  Harness h(p);
  h.plant.tolerated = peak_edges(2, 1);
  if (!c.check(warm_start(h, kModeWarm), "no lock before the case")) return;
  if (!store_pair(h, c, kModeWarm, 16, 2, 0)) return;
  int stored = h.read(table_address(16));
  h.plant.replica = Replica::kAlways;
  h.write(kAddrMode, kModeWarm | kModeCal);
  long cycles = h.run_until(kPhaseCalCycles, [&] { return cal_finished(h); });
  h.run(4);
  c.check(cycles >= 0 && h.dut->cal_fail_o, "cal_fail not raised with every trim erring");
  int word = h.read(table_address(16));
  c.check((word & (kEntryBandValid | kEntryPairValid | 7)) == (stored & (kEntryBandValid | 7)),
          "entry reads " + entry_text(word) + " after cal_fail, from " + entry_text(stored));
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) {
    std::fprintf(stderr, "usage: %s PARAMETERS CONSTANTS\n", argv[0]);
    return 2;
  }
  Params p = read_params(argv[1]);
  constants = read_constants(argv[2]);
  std::printf("plant: ref %.4g MHz, gain %.3g /V, pump unit %.3g uA, vmid %.3g V\n", p.ref_hz / 1e6, p.gain_per_v,
              p.icp_unit_a * 1e6, p.vmid_v);

  for (int ratio = 12; ratio <= 18; ++ratio) cold_start(p, ratio);
  for (int state = kPrecharge; state <= kLocked; ++state) reference_lost_in(p, state);
  reference_lost_in_parked(p);
  reference_lost_again_on_return(p);
  long_loss_fb_stopped(p);
  fb_alternating(p);
  ratio_rewritten(p);
  band_override_restarts(p);
  override_walk(p);
  calibration(p, "calibration_converges", Replica::kNormal, 5, 5);
  calibration(p, "calibration_never_errs", Replica::kNever, 5, -1);
  calibration(p, "calibration_always_errs", Replica::kAlways, 5, -1);
  calibration(p, "calibration_best_below_code_0", Replica::kNormal, -3, 0);
  calibration(p, "calibration_best_at_code_0", Replica::kNormal, 0, 0);

  // A gentler slope keeps code 0 passing at trim 0 where the best code lies at 15 or above.
  calibration(p, "calibration_best_at_code_15", Replica::kNormal, 15, 15, 2.0);
  calibration(p, "calibration_best_above_code_15", Replica::kNormal, 18, 15, 2.0);
  calibration(p, "calibration_code_15_errs_at_trim_0", Replica::kNormal, 18, 14, 2.0, 15);
  calibration(p, "calibration_code_0_errs_at_trim_0", Replica::kNormal, 5, 5, 3.0, 0);
  calibration_interrupted(p);

  // phase mode
  pair_calibration(p, "phase_calibration_best_phase_0", peak_edges(5, 0), true, 5, 0);
  pair_calibration(p, "phase_calibration_best_phase_3", peak_edges(5, 3), true, 5, 3, false, kModeWarm);
  pair_calibration(p, "phase_calibration_best_code_0", peak_edges(0, 2), true, 0, 2);
  pair_calibration(p, "phase_calibration_best_code_15", peak_edges(15, 1), true, 15, 1);

  // P3: a walk that settled k afresh at phase 3 would step between codes 4 and 5 every round
  Edges uneven(3);
  for (int phase = 0; phase < 3; ++phase) {
    for (int code = 0; code < 16; ++code) uneven[phase].push_back(12 + phase - std::abs(code - 4));
  }
  uneven.push_back({5, 5, 5, 15, 18, 20, 17, 5, 5, 5, 5, 5, 5, 5, 5, 5});
  pair_calibration(p, "phase_calibration_uneven_neighbours", uneven, true, 5, 3);

  // The best code rises with the phase code, as at ff. (5, 1) tolerates more than its four axis
  // neighbours, and only the diagonal neighbour (6, 2) tolerates more still.
  const int ridge_peak[4] = {17, 19, 21, 20}, ridge_code[4] = {5, 5, 6, 7};
  Edges ridge(4, std::vector<int>(16));
  for (int phase = 0; phase < 4; ++phase) {
    for (int code = 0; code < 16; ++code) ridge[phase][code] = ridge_peak[phase] - 3 * std::abs(code - ridge_code[phase]);
  }
  pair_calibration(p, "phase_calibration_diagonal_ridge", ridge, true, 6, 2);

  // a path that lengthens with every code at phase 1 outlasts the bound of rounds
  Edges lengthening(4, std::vector<int>(16, 5));
  for (int code = 0; code < 16; ++code) {
    lengthening[0][code] = 10 - 3 * code;
    lengthening[1][code] = 11 + 2 * code;
  }
  pair_calibration(p, "phase_calibration_bound", lengthening, true, 11, 1, true, kModeWarm);

  // The k walk steps past code 5 on this peak, because a round compares the neighbours of its code,
  // and its reversal takes it back to the longer edge.
  pair_calibration(p, "calibration_uneven_peak", Edges{uneven_peak()}, false, 5, 0);
  Edges uneven_pairs(4, uneven_peak());
  for (int phase = 1; phase < 4; ++phase) {
    for (int& edge : uneven_pairs[phase]) edge -= 5;
  }
  pair_calibration(p, "phase_calibration_uneven_peak", uneven_pairs, true, 5, 0);

  // ties at the trim step, with the edges of the spine bench's calibration model
  const Edges tie_even = {{15, 17, 19, 22, 24, 26, 28, 30, 31, 31, 30, 28, 26, 24, 21, 19},
                          {15, 17, 19, 21, 23, 25, 26, 28, 30, 30, 30, 29, 28, 26, 24, 23},
                          {15, 16, 18, 19, 20, 21, 22, 23, 24, 24, 25, 25, 25, 24, 24, 23},
                          {15, 16, 17, 18, 18, 19, 20, 20, 21, 21, 22, 22, 22, 22, 22, 21}};
  pair_calibration(p, "calibration_tie_even", Edges{tie_even[0]}, false, 8, 0);
  pair_calibration(p, "phase_calibration_tie_even", tie_even, true, 8, 0);
  pair_calibration(p, "calibration_tie_falling_faster_above",
                   Edges{{3, 6, 9, 11, 13, 14, 14, 11, 8, 5, 2, -1, -1, -1, -1, -1}}, false, 5, 0);
  const std::vector<int> tie_faster_below = {7, 9, 12, 14, 16, 18, 18, 17, 15, 13, 10, 7, 4, 2, -1, -1};
  pair_calibration(p, "calibration_tie_falling_faster_below", Edges{tie_faster_below}, false, 6, 0);
  recalibration_down(p, "calibration_tie_even_from_above", Edges{tie_even[0]}, 8);
  recalibration_down(p, "calibration_tie_falling_faster_below_from_above", Edges{tie_faster_below}, 6);
  phase_calibration_reference_lost(p);
  phase_override(p);
  dead_reference_in_search(p);
  for (int state = kPrecharge; state <= kParked; ++state) reset_in(p, state);
  bypass_in_lock(p);
  bad_writes(p);
  unlock_difference(p);

  // warm restart
  warm_off_full_search(p);
  warm_without_entry(p);
  warm_with_entry(p);
  warm_refused(p);
  warm_drift_accepted(p);
  warm_end_bands(p);
  for (int ratio = constants.ratio_min; ratio <= constants.ratio_max; ++ratio) warm_lock_time(p, ratio);
  warm_pair_calibration(p, false);
  warm_pair_calibration(p, true);
  warm_recalibration(p);
  warm_phase_cleared(p);
  warm_band_override(p);
  warm_code_overrides(p);
  warm_clear_in_walk(p);
  warm_ratio_in_walk(p);
  warm_loss_in_trial(p);
  warm_table_fields(p);
  warm_cal_fail(p);

  std::printf("summary: cases = %d, checks = %d, failures = %d\n", total_cases, total_checks, total_failures);
  return 0;
}
