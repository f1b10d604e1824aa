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

constexpr int kModeCal = 2;
constexpr int kModePhase = 4;
constexpr int kBandOverride = 0x10;
constexpr int kIcodeOverride = 0x10;
constexpr int kSensOverride = 0x20;
constexpr int kPhaseShift = 6;
constexpr int kPhaseOverride = 0x100;

constexpr int kStatusBound = 0x200;
constexpr int kStatusPhaseShift = 10;

constexpr int kErrRatio = 1;
constexpr int kErrBand = 2;
constexpr int kErrIcode = 4;
constexpr int kErrSens = 8;
constexpr int kErrOverride = 16;

// clock switch selections
constexpr int kSelPark = 0;
constexpr int kSelReference = 1;
constexpr int kSelVco = 2;

// sequencer states
enum State { kPrecharge = 0, kSettle, kCount, kLoad, kAcquire, kLocked, kParked };
const char* const kStateNames[] = {"precharge", "settle", "count", "load", "acquire", "locked", "parked"};

// cold start limit of 10 us in reference cycles
constexpr long kColdStartCycles = 2500;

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
    return p_.band_centre_hz[d.band & 7] * std::exp(p_.gain_per_v * (v - p_.vmid_v));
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
                      int expected_phase, bool expected_bound = false) {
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
  int mode = kModeCal | (phase_mode ? kModePhase : 0);
  h.write(kAddrMode, mode);
  c.check((h.read(kAddrMode) & 7) == mode, "mode read back wrong");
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
  pair_calibration(p, "phase_calibration_best_phase_3", peak_edges(5, 3), true, 5, 3);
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
  pair_calibration(p, "phase_calibration_bound", lengthening, true, 11, 1, true);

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

  std::printf("summary: cases = %d, checks = %d, failures = %d\n", total_cases, total_checks, total_failures);
  return 0;
}
