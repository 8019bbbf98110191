#include "aging/age.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <mutex>
#include <sstream>

#include "aging/engine.hpp"
#include "aging/ensemble.hpp"
#include "aging/tables.hpp"
#include "characterize/aged.hpp"
#include "characterize/deck.hpp"
#include "characterize/logic.hpp"
#include "spice/digest.hpp"

namespace fl::aging {

using charz::CellModel;
using charz::State;
using charz::Vector;

namespace {

// periods stepped one at a time while looking for a repeating start state
constexpr int kMaxLeadPeriods = 8;
constexpr double kSettleStep = 20e-12;

bool same(const State& a, const State& b) { return a.stored == b.stored && a.inputs == b.inputs; }

std::string key(const State& state, double vdd, double temp) {
  std::ostringstream text;
  text << charz::state_key(state) << "@" << vdd << "V," << temp << "C";
  return text.str();
}

void append(std::vector<Phase>& phases, const State& state, double duration) {
  if (duration <= 0) return;
  if (!phases.empty() && same(phases.back().state, state)) {
    phases.back().duration_s += duration;
    return;
  }
  phases.push_back({state, duration});
}

}  // namespace

Vector pin_vector(const CellModel& cell, const PatternStep& step, const Segment& segment,
                  const std::filesystem::path& profile) {
  Vector vector;
  for (const auto& [role, pin] : charz::roles(cell)) {
    auto level = step.levels.find(role);
    if (level == step.levels.end())
      throw Error(profile.string() + ":" + std::to_string(segment.line) + ": segment " + segment.name +
                  " gives no level for role " + role + " (pin " + pin + " of " + cell.name + ")");
    vector[pin] = level->second;
  }
  for (const auto& pin : cell.inputs)
    if (!vector.count(pin)) throw Error(cell.name + ": input " + pin + " has no role");
  return vector;
}

State advance(const CellModel& cell, const State& from, const Vector& to) {
  State state = from;
  auto move = [&](const std::string& pin) {
    int value = to.at(pin);
    if (state.inputs.at(pin) == value) return;
    state.stored = charz::next_stored(cell, state, pin, value);
    state.inputs[pin] = value;
  };
  for (const auto& pin : cell.inputs)
    if (pin != cell.clock.pin) move(pin);
  move(cell.clock.pin);
  return state;
}

std::vector<SegmentPlan> plan_cell(const CellModel& cell, const Profile& profile, int stored) {
  std::vector<SegmentPlan> plans;
  if (profile.segments.empty()) throw Error(profile.file.string() + ": no segments");

  // the start: the first vector with the given stored value, which must be one the cell can hold
  State state;
  state.inputs = pin_vector(cell, profile.segments.front().steps.front(), profile.segments.front(), profile.file);
  state.stored = stored;
  if (!cell.consistent(state))
    throw Error(profile.file.string() + ": " + cell.name + " cannot hold " + std::to_string(stored) + " with " +
                charz::describe(state));

  for (const auto& segment : profile.segments) {
    SegmentPlan plan;
    plan.temp_c = segment.temp_c;
    plan.vdd = segment.vdd;
    std::vector<Vector> vectors;
    for (const auto& step : segment.steps) vectors.push_back(pin_vector(cell, step, segment, profile.file));

    if (segment.period_s <= 0) {
      state = advance(cell, state, vectors.front());
      append(plan.lead, state, segment.duration_s);
      plans.push_back(plan);
      continue;
    }

    double periods = std::floor(segment.duration_s / segment.period_s);
    double left = segment.duration_s - periods * segment.period_s;
    auto period_from = [&](State start, std::vector<Phase>& phases) {
      for (size_t i = 0; i < vectors.size(); ++i) {
        start = advance(cell, start, vectors[i]);
        append(phases, start, segment.steps[i].fraction * segment.period_s);
      }
      return start;
    };

    // step periods until a start state comes back; the periods between two equal starts then repeat
    std::vector<State> starts{state};
    std::vector<std::vector<Phase>> stepped;
    int first = -1;
    while (first < 0) {
      if (static_cast<int>(stepped.size()) >= kMaxLeadPeriods || static_cast<double>(stepped.size()) >= periods) break;
      std::vector<Phase> phases;
      State next = period_from(starts.back(), phases);
      stepped.push_back(phases);
      for (size_t j = 0; j < starts.size(); ++j)
        if (same(starts[j], next)) first = static_cast<int>(j);
      starts.push_back(next);
    }
    double done = static_cast<double>(stepped.size());
    if (first < 0) {
      if (done < periods)
        throw Error(profile.file.string() + ":" + std::to_string(segment.line) + ": " + cell.name +
                    " does not return to a state within " + std::to_string(kMaxLeadPeriods) + " periods");
      for (const auto& phases : stepped)
        for (const auto& phase : phases) append(plan.lead, phase.state, phase.duration_s);
      state = starts.back();
    } else {
      int length = static_cast<int>(stepped.size()) - first;
      for (int j = 0; j < first; ++j)
        for (const auto& phase : stepped[j]) append(plan.lead, phase.state, phase.duration_s);
      for (int j = first; j < static_cast<int>(stepped.size()); ++j)
        for (const auto& phase : stepped[j]) plan.cycle.push_back(phase);
      double remaining = periods - first;
      plan.cycles = std::floor(remaining / length);
      state = starts[first];
      for (double j = 0; j < remaining - plan.cycles * length; ++j) {
        std::vector<Phase> phases;
        state = period_from(state, phases);
        for (const auto& phase : phases) append(plan.tail, phase.state, phase.duration_s);
      }
    }
    // a part period at the end, step by step
    for (size_t i = 0; i < vectors.size() && left > 0; ++i) {
      state = advance(cell, state, vectors[i]);
      double length = std::min(left, segment.steps[i].fraction * segment.period_s);
      append(plan.tail, state, length);
      left -= length;
    }
    plans.push_back(plan);
  }
  return plans;
}

namespace {

struct CellJob {
  CellModel model;
  kit::Subcircuit subckt;
  std::vector<charz::Transistor> devices;
  std::vector<int> levels;                      // stored levels aged from
  std::map<int, std::vector<SegmentPlan>> plans;
};

std::string node_of(const CellModel& cell, const std::string& net) {
  for (const auto& port : cell.ports)
    if (charz::node(port) == charz::node(net)) return charz::node(port);
  return "xdut." + charz::node(net);
}

Stored initial_of(const Profile& profile, const std::string& cell) {
  if (profile.initial.count(cell)) return profile.initial.at(cell);
  if (profile.initial.count("*")) return profile.initial.at("*");
  throw Error(profile.file.string() + ": no stored state for " + cell);
}

Biases biases_from(const CellJob& job, const std::map<std::string, double>& volts) {
  auto at = [&](const std::string& net) {
    auto found = volts.find(node_of(job.model, net));
    if (found == volts.end()) throw Error(job.model.name + ": the bias run has no voltage for net " + net);
    return found->second;
  };
  Biases biases;
  for (const auto& device : job.devices) {
    double gate = at(device.gate), drain = at(device.drain), source = at(device.source);
    if (device.kind == "nmos")
      biases[device.name] = gate - std::min(drain, source);
    else
      biases[device.name] = std::max(drain, source) - gate;
  }
  return biases;
}

}  // namespace

AgeResult age(const kit::Kit& kit, const std::filesystem::path& ensemble_file, const std::filesystem::path& profile_file,
              spice::Pool& pool, const AgeOptions& options) {
  auto started = std::chrono::steady_clock::now();
  auto profile = read_profile(profile_file);
  auto ensemble = read_ensemble(ensemble_file);
  if (profile.kit != kit.name)
    throw Error(profile_file.string() + ": profile is for kit " + profile.kit + ", not " + kit.name);
  const auto& corner = kit.corner(profile.corner);

  // cells, their transistors and state plans
  std::vector<CellJob> jobs;
  for (const auto& name : profile.cells) {
    CellJob job;
    job.subckt = kit::find_subcircuit(kit.netlist, name);
    job.model = charz::load_cell(kit.cells / (name + ".lib"), job.subckt.ports, kit.power_pin, kit.ground_pin);
    job.devices = charz::transistors(job.subckt.text, kit);
    auto initial = initial_of(profile, name);
    // `either` ages from each level the cell can hold under the first vector
    if (initial == Stored::Either) {
      for (int level : {0, 1}) {
        charz::State start;
        start.inputs = pin_vector(job.model, profile.segments.front().steps.front(), profile.segments.front(), profile.file);
        start.stored = level;
        if (job.model.consistent(start)) job.levels.push_back(level);
      }
    } else {
      job.levels = {initial == Stored::One ? 1 : 0};
    }
    for (int level : job.levels) job.plans[level] = plan_cell(job.model, profile, level);
    jobs.push_back(std::move(job));
  }

  // one settling run per cell and distinct state, supply and temperature
  struct Need {
    size_t job;
    State state;
    double vdd, temp;
  };
  std::map<std::string, Need> needs;
  for (size_t j = 0; j < jobs.size(); ++j)
    for (const auto& [level, plans] : jobs[j].plans)
      for (const auto& plan : plans)
        for (const auto* phases : {&plan.lead, &plan.cycle, &plan.tail})
          for (const auto& phase : *phases)
            needs.emplace(jobs[j].model.name + "|" + key(phase.state, plan.vdd, plan.temp_c),
                          Need{j, phase.state, plan.vdd, plan.temp_c});

  std::map<std::string, Biases> biases;
  std::mutex lock;
  std::vector<std::function<void(spice::Session&)>> tasks;
  for (const auto& [name, need] : needs) {
    tasks.push_back([&, name = name, need = need](spice::Session& session) {
      const auto& job = jobs[need.job];
      kit::Corner here = corner;
      here.vdd = need.vdd;
      here.temp = need.temp;
      charz::Context context;
      context.kit = &kit;
      context.corner = &here;
      context.cell = &job.model;
      context.subckt = job.subckt.text;
      context.decks_dir = options.root / "decks";
      context.options = "method=gear";

      auto settling = charz::settling_deck(job.model, need.state, 1e-15, "ageing bias " + charz::describe(need.state));
      session.load(charz::render_transient(context, settling.deck));
      spice::Point point;
      point.tstop = settling.stop;
      point.tmax = kSettleStep;
      auto result = session.measure(point, {{"kind", "ageing bias"}}, [&](const spice::Waveform& wave) {
        nlohmann::json nodes = nlohmann::json::object();
        for (const auto& [vector, values] : wave.vectors)
          if (vector.find('#') == std::string::npos) nodes[vector] = values.back();
        return nodes;
      });
      std::map<std::string, double> volts;
      for (const auto& [vector, value] : result.items()) volts[vector] = value.get<double>();
      for (const auto& output : job.model.outputs) {
        double want = job.model.output_value(output, need.state) ? need.vdd : 0.0;
        double got = volts.at(charz::node(output.pin));
        if (std::abs(got - want) > 0.1 * need.vdd)
          throw Error(job.model.name + ": the bias run for " + charz::describe(need.state) + " left " + output.pin +
                      " at " + std::to_string(got) + " V");
      }
      auto found = biases_from(job, volts);
      std::lock_guard<std::mutex> guard(lock);
      biases[name] = found;
    });
  }
  pool.run_all(tasks, "ageing bias");
  auto biased = std::chrono::steady_clock::now();

  // time tables for each kind and temperature
  double vmax = 0;
  for (const auto& segment : profile.segments) vmax = std::max(vmax, segment.vdd);
  double reach = 1.05 * vmax;
  std::map<std::pair<std::string, double>, std::unique_ptr<TimeTable>> tables;
  std::map<std::string, std::vector<Defect>> defects;
  std::map<std::string, double> tox{{"nmos", kit.nmos.tox_nm}, {"pmos", kit.pmos.tox_nm}};
  defects["nmos"] = ensemble.of(Kind::Nmos);
  defects["pmos"] = ensemble.of(Kind::Pmos);
  for (const auto& kind : {"nmos", "pmos"}) {
    if (defects[kind].empty()) throw Error(ensemble_file.string() + ": no " + std::string(kind) + " defects");
    for (const auto& segment : profile.segments) {
      auto& table = tables[{kind, segment.temp_c}];
      if (!table)
        table = std::make_unique<TimeTable>(defects[kind], tox[kind], ensemble.tau0_s, segment.temp_c, -reach, reach,
                                            options.table_size);
    }
  }
  auto tabled = std::chrono::steady_clock::now();

  // Eq. (1) through every segment, per transistor and starting level
  Dvth dvth;
  dvth.kit = kit.name;
  dvth.corner = corner.name;
  dvth.aged_corner = corner.name + options.aged_suffix;
  dvth.profile_file = profile_file.string();
  dvth.profile_sha256 = spice::file_digest(profile_file);
  dvth.ensemble_file = ensemble_file.string();
  dvth.ensemble_sha256 = spice::file_digest(ensemble_file);
  dvth.table_size = options.table_size;
  for (const auto& segment : profile.segments) dvth.segments.push_back(segment.name);

  long long updates = 0;
  for (const auto& job : jobs) {
    CellShifts shifts;
    shifts.stored = initial_of(profile, job.model.name) == Stored::Either ? "either" : std::to_string(job.levels.front());
    for (const auto& device : job.devices) {
      TransistorShift result;
      result.kind = device.kind;
      result.segment_shifts_v.assign(profile.segments.size(), 0.0);
      for (int level : job.levels) {
        Occupancy occupancy(defects[device.kind].size());
        const auto& plans = job.plans.at(level);
        for (size_t s = 0; s < plans.size(); ++s) {
          const auto& plan = plans[s];
          const auto& table = *tables.at({device.kind, plan.temp_c});
          auto step = [&](const Phase& phase) {
            double bias = biases.at(job.model.name + "|" + key(phase.state, plan.vdd, plan.temp_c)).at(device.name);
            return Step{phase.duration_s, bias};
          };
          for (const auto& phase : plan.lead) occupancy.apply(table, step(phase));
          if (!plan.cycle.empty() && plan.cycles > 0) {
            std::vector<Step> period;
            for (const auto& phase : plan.cycle) period.push_back(step(phase));
            occupancy.apply_pattern(table, period, plan.cycles);
          }
          for (const auto& phase : plan.tail) occupancy.apply(table, step(phase));
          result.segment_shifts_v[s] = std::max(result.segment_shifts_v[s], occupancy.shift_v(defects[device.kind]));
        }
        updates += occupancy.updates();
      }
      result.shift_v = result.segment_shifts_v.back();
      shifts.transistors[device.name] = result;
    }
    dvth.cells[job.model.name] = shifts;
  }
  auto finished = std::chrono::steady_clock::now();

  auto seconds = [](auto from, auto to) { return std::chrono::duration<double>(to - from).count(); };
  AgeResult out;
  out.dvth = dvth;
  out.report = {
      {"cells", profile.cells.size()},
      {"bias_runs", tasks.size()},
      {"bias_seconds", seconds(started, biased)},
      {"table_seconds", seconds(biased, tabled)},
      {"engine_seconds", seconds(tabled, finished)},
      {"defect_updates", updates},
      {"updates_per_second", updates / std::max(1e-9, seconds(tabled, finished))},
  };
  return out;
}

}  // namespace fl::aging
