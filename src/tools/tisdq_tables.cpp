// tisdq-tables
#include "options.hpp"

#include "../meas/error.hpp"
#include "../meas/lines.hpp"
#include "../meas/number.hpp"
#include "../meas/table.hpp"
#include "../meas/timing.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using meas::Error;
using tools::Options;

namespace {

const char* usage =
    "tisdq-tables --out DIR CORNER:RUNDIR [CORNER:RUNDIR ...]\n"
    "  Reduces each corner's device sweeps (RUNDIR/devices/nmos_lvt.dat, pmos_lvt.dat)\n"
    "  and FO4 chains (RUNDIR/fo4/fo4.dat) into DIR/devices_CORNER.csv and one\n"
    "  DIR/summary.md. Every value is per fin, and PMOS values are magnitudes.\n";

const double pi = 3.14159265358979323846;
const double threshold_current = 100e-9;
const double moderate_current = 5e-6;
const double linear_vds = 50e-3;
const double grid_step = 25e-3;
const double supply_tolerance = 0.5e-3;

struct Sweep {
    std::string device;
    std::vector<double> vgs;
    std::vector<double> id;
    std::vector<double> gm;
    std::vector<double> cgg;
    std::vector<double> id_linear;
};

struct Point {
    double vgs, id, gm, cgg, id_linear;
};

struct DeviceSummary {
    std::string device;
    double vt_saturation = 0;
    double vt_linear = 0;
    double id_on = 0;
    double ron = 0;
    double gm_id_threshold = 0;
    double gm_id_moderate = 0;
    double ft_peak = 0;
    double ft_peak_vgs = 0;
};

struct InverterDelay {
    std::string name;
    double fall = 0;
    double rise = 0;
};

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    std::vector<DeviceSummary> devices;
    std::vector<InverterDelay> inverters;
};

std::string format(const char* pattern, double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

// Read a DC sweep table
std::vector<std::vector<double>> read_sweep_columns(const std::string& path, const std::vector<std::string>& names) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");

    std::string line;
    if (!meas::next_line(file, line, path)) throw Error(path + ": empty file");
    std::istringstream header_stream(line);
    std::vector<std::string> header;
    for (std::string token; header_stream >> token;) header.push_back(token);

    std::vector<size_t> index;
    for (const std::string& name : names) {
        auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end()) throw Error(path + ": no column '" + name + "'");
        index.push_back(static_cast<size_t>(found - header.begin()));
    }

    std::vector<std::vector<double>> columns(names.size());
    size_t line_number = 1;
    while (meas::next_line(file, line, path)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<double> row;
        for (std::string word; stream >> word;)
            row.push_back(meas::parse_number(word, path + ":" + std::to_string(line_number)));
        if (row.empty()) continue;
        if (row.size() != header.size() || !stream.eof())
            throw Error(path + ":" + std::to_string(line_number) + ": cannot read the row");
        for (size_t k = 0; k < names.size(); ++k) columns[k].push_back(row[index[k]]);
    }
    if (columns.front().size() < 3) throw Error(path + ": fewer than three rows");
    return columns;
}

Sweep read_sweep(const std::string& path, const std::string& device, const std::string& suffix) {
    auto columns = read_sweep_columns(path, {"v-sweep", "@nsat_" + suffix + "[ids]", "@nsat_" + suffix + "[gm]",
                                             "@nsat_" + suffix + "[cgg]", "@nlin_" + suffix + "[ids]"});
    Sweep sweep;
    sweep.device = device;
    sweep.vgs = columns[0];
    for (size_t k = 0; k < sweep.vgs.size(); ++k) {
        sweep.id.push_back(std::fabs(columns[1][k]));
        sweep.gm.push_back(std::fabs(columns[2][k]));
        sweep.cgg.push_back(std::fabs(columns[3][k]));
        sweep.id_linear.push_back(std::fabs(columns[4][k]));
    }

    // Check the sweep order
    for (size_t k = 1; k < sweep.vgs.size(); ++k)
        if (sweep.vgs[k] <= sweep.vgs[k - 1]) throw Error(path + ": VGS does not increase");
    if (std::fabs(sweep.vgs.front()) > 1e-9) throw Error(path + ": the sweep does not start at 0 V");
    return sweep;
}

double mix(double a, double b, double fraction) {
    return a + (b - a) * fraction;
}

Point point_at_vgs(const Sweep& sweep, double vgs) {
    auto upper = std::lower_bound(sweep.vgs.begin(), sweep.vgs.end(), vgs - 1e-9);
    if (upper == sweep.vgs.end()) throw Error(sweep.device + ": VGS " + format("%.3f", vgs) + " V is past the sweep");
    size_t k = static_cast<size_t>(upper - sweep.vgs.begin());
    if (k == 0 || std::fabs(sweep.vgs[k] - vgs) < 1e-9)
        return {sweep.vgs[k], sweep.id[k], sweep.gm[k], sweep.cgg[k], sweep.id_linear[k]};

    double fraction = (vgs - sweep.vgs[k - 1]) / (sweep.vgs[k] - sweep.vgs[k - 1]);
    return {vgs, mix(sweep.id[k - 1], sweep.id[k], fraction), mix(sweep.gm[k - 1], sweep.gm[k], fraction),
            mix(sweep.cgg[k - 1], sweep.cgg[k], fraction), mix(sweep.id_linear[k - 1], sweep.id_linear[k], fraction)};
}

// Interpolate in log current, where subthreshold ID is close to exponential
double at_current(const std::vector<double>& current, const std::vector<double>& value, double target,
                  const std::string& what) {
    for (size_t k = 1; k < current.size(); ++k) {
        if (current[k - 1] <= target && current[k] >= target) {
            double fraction = (std::log(target) - std::log(current[k - 1])) /
                              (std::log(current[k]) - std::log(current[k - 1]));
            return mix(value[k - 1], value[k], fraction);
        }
    }
    throw Error(what + ": " + format("%g", target) + " A a fin is outside the sweep");
}

DeviceSummary summarize(const Sweep& sweep, double vdd) {
    DeviceSummary summary;
    summary.device = sweep.device;
    summary.vt_saturation = at_current(sweep.id, sweep.vgs, threshold_current, sweep.device);
    summary.vt_linear = at_current(sweep.id_linear, sweep.vgs, threshold_current, sweep.device + " at 50 mV");

    Point on = point_at_vgs(sweep, vdd);
    summary.id_on = on.id;
    summary.ron = linear_vds / on.id_linear;

    std::vector<double> gm_id;
    for (size_t k = 0; k < sweep.id.size(); ++k) gm_id.push_back(sweep.gm[k] / sweep.id[k]);
    summary.gm_id_threshold = at_current(sweep.id, gm_id, threshold_current, sweep.device);
    summary.gm_id_moderate = at_current(sweep.id, gm_id, moderate_current, sweep.device);

    for (size_t k = 0; k < sweep.vgs.size(); ++k) {
        double ft = sweep.gm[k] / (2 * pi * sweep.cgg[k]);
        if (ft > summary.ft_peak) {
            summary.ft_peak = ft;
            summary.ft_peak_vgs = sweep.vgs[k];
        }
    }
    return summary;
}

// Write one corner's table
void write_csv(const std::string& path, const Corner& corner, const std::vector<Sweep>& sweeps) {
    std::ofstream out(path);
    if (!out) throw Error(path + ": cannot write");
    out << "# generated by tools/tables/run.sh (corner " << corner.name << ", 7nm_" << corner.process << ".pm, vdd "
        << format("%.3f", corner.vdd) << " V, " << format("%g", corner.temp) << " C, per fin, l=20n)\n";
    out << "device,vgs_v,vov_v,id_ua,gm_us,gm_id_per_v,cgg_af,ft_ghz,ron_kohm\n";

    for (size_t d = 0; d < sweeps.size(); ++d) {
        const Sweep& sweep = sweeps[d];
        double vt = corner.devices[d].vt_saturation;

        // Take VGS on a 25 mV grid and at vdd
        std::vector<double> grid;
        for (long step = 0; step * grid_step <= corner.vdd + 1e-9; ++step) grid.push_back(step * grid_step);
        if (corner.vdd - grid.back() > 1e-6) grid.push_back(corner.vdd);

        for (double vgs : grid) {
            Point p = point_at_vgs(sweep, vgs);
            out << sweep.device << ',' << format("%.3f", vgs) << ',' << format("%.3f", vgs - vt) << ','
                << format("%.4g", p.id * 1e6) << ',' << format("%.4g", p.gm * 1e6) << ','
                << format("%.4g", p.gm / p.id) << ',' << format("%.4g", p.cgg * 1e18) << ','
                << format("%.4g", p.gm / (2 * pi * p.cgg) * 1e-9) << ','
                << format("%.4g", linear_vds / p.id_linear * 1e-3) << '\n';
        }
    }
}

// Read the corner from the run header
void read_header(const std::string& path, Corner& corner) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");
    bool have_temp = false, have_vdd = false;
    for (std::string line; meas::next_line(file, line, path);) {
        if (line.rfind(".temp", 0) == 0) {
            corner.temp = std::stod(line.substr(5));
            have_temp = true;
        }
        if (line.rfind(".param vdd=", 0) == 0) {
            corner.vdd = std::stod(line.substr(11));
            have_vdd = true;
        }
        size_t model = line.find("7nm_");
        if (line.rfind(".include", 0) == 0 && model != std::string::npos)
            corner.process = line.substr(model + 4, line.find(".pm", model) - model - 4);
    }
    if (!have_temp || !have_vdd || corner.process.empty()) throw Error(path + ": no .temp, vdd or model include");
}

InverterDelay measure_inverter(const std::string& path, const std::string& name, const std::string& chain,
                               double vdd) {
    auto waves = meas::read_columns(path, {"v(" + chain + "1)", "v(" + chain + "2)", "v(" + chain + "3)"});

    // Take stages 2 and 3, which are driven and loaded by FO4 stages
    InverterDelay delay;
    delay.name = name;
    for (size_t stage = 0; stage + 1 < waves.size(); ++stage) {
        for (auto edge : {meas::EdgeSelect::rise, meas::EdgeSelect::fall}) {
            meas::DelayOptions options;
            options.level_a = options.level_b = vdd / 2;
            options.edges = edge;
            options.invert = true;
            meas::Delay measured = meas::measure_delay(waves[stage], waves[stage + 1], options, meas::Window{});
            if (measured.edges != 1)
                throw Error(path + ": " + waves[stage].name + " has " + std::to_string(measured.edges) +
                            " edges of one direction, not 1");
            (edge == meas::EdgeSelect::rise ? delay.fall : delay.rise) += measured.mean_s / 2;
        }
    }
    return delay;
}

Corner reduce_corner(const std::string& name, const std::string& rundir, const std::string& out_dir) {
    Corner corner;
    corner.name = name;
    read_header(rundir + "/devices/header.spice", corner);

    std::vector<Sweep> sweeps = {read_sweep(rundir + "/devices/nmos_lvt.dat", "nmos_lvt", "n"),
                                 read_sweep(rundir + "/devices/pmos_lvt.dat", "pmos_lvt", "p")};

    // Check both runs against the corner's vdd
    for (const Sweep& sweep : sweeps)
        if (std::fabs(sweep.vgs.back() - corner.vdd) > supply_tolerance)
            throw Error(name + ": the " + sweep.device + " sweep stops at " + format("%.4f", sweep.vgs.back()) +
                        " V, not at vdd");
    std::string fo4_path = rundir + "/fo4/fo4.dat";
    meas::Waveform supply = meas::read_column(fo4_path, "v(supply)");
    if (std::fabs(supply.value.front() - corner.vdd) > supply_tolerance)
        throw Error(fo4_path + ": supply " + format("%.4f", supply.value.front()) + " V, not vdd");

    for (const Sweep& sweep : sweeps) corner.devices.push_back(summarize(sweep, corner.vdd));
    corner.inverters = {measure_inverter(fo4_path, "1/1", "a", corner.vdd),
                        measure_inverter(fo4_path, "2/3", "b", corner.vdd)};

    std::string csv = out_dir + "/devices_" + name + ".csv";
    write_csv(csv, corner, sweeps);
    std::fprintf(stderr, "tisdq-tables: %s written\n", csv.c_str());
    return corner;
}

// Write the summary of every corner
void write_summary(const std::string& path, const std::vector<Corner>& corners) {
    std::ofstream out(path);
    if (!out) throw Error(path + ": cannot write");
    out << "Generated by tools/tables/run.sh from tools/tables/devices.sp and fo4.sp.\n\n";
    out << "# LVT device summary\n\n";
    out << "Values are per fin at l = 20 nm. PMOS voltages and currents are magnitudes.\n\n";
    out << "| corner | device | vdd (V) | temp (°C) | Vt at VDS = vdd/2 (mV) | Vt at VDS = 50 mV (mV) "
           "| ID at VGS = vdd, VDS = vdd/2 (µA) | Ron at VGS = vdd, VDS = 50 mV (kΩ) | gm/ID at 100 nA (1/V) "
           "| gm/ID at 5 µA (1/V) | peak fT (GHz) | VGS at peak fT (V) |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Corner& corner : corners) {
        for (const DeviceSummary& device : corner.devices) {
            out << "| " << corner.name << " | " << device.device << " | " << format("%.3f", corner.vdd) << " | "
                << format("%g", corner.temp) << " | " << format("%.0f", device.vt_saturation * 1e3) << " | "
                << format("%.0f", device.vt_linear * 1e3) << " | " << format("%.1f", device.id_on * 1e6) << " | "
                << format("%.2f", device.ron * 1e-3) << " | " << format("%.1f", device.gm_id_threshold) << " | "
                << format("%.1f", device.gm_id_moderate) << " | " << format("%.0f", device.ft_peak * 1e-9) << " | "
                << format("%.3f", device.ft_peak_vgs) << " |\n";
        }
    }

    out << "\n# FO4 inverter delay\n\n";
    out << "Each stage drives four times its own size, with no wire load.\n\n";
    out << "| corner | inverter (NMOS/PMOS fins) | output fall (ps) | output rise (ps) | mean (ps) |\n";
    out << "|---|---|---|---|---|\n";
    for (const Corner& corner : corners) {
        for (const InverterDelay& inverter : corner.inverters) {
            out << "| " << corner.name << " | " << inverter.name << " | " << format("%.2f", inverter.fall * 1e12)
                << " | " << format("%.2f", inverter.rise * 1e12) << " | "
                << format("%.2f", (inverter.fall + inverter.rise) / 2 * 1e12) << " |\n";
        }
    }
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        std::printf("%s", usage);
        return args.empty() ? 2 : 0;
    }

    try {
        Options options(args, {"out"});
        std::string out_dir = options.text("out");
        if (options.positional().empty()) throw Error("no CORNER:RUNDIR given");

        std::vector<Corner> corners;
        std::set<std::string> seen;
        for (const std::string& spec : options.positional()) {
            size_t colon = spec.find(':');
            if (colon == std::string::npos || colon == 0 || colon + 1 == spec.size())
                throw Error("'" + spec + "' is not CORNER:RUNDIR");
            std::string name = spec.substr(0, colon);
            if (!seen.insert(name).second) throw Error("corner " + name + " given twice");
            corners.push_back(reduce_corner(name, spec.substr(colon + 1), out_dir));
        }

        std::string summary = out_dir + "/summary.md";
        write_summary(summary, corners);
        std::fprintf(stderr, "tisdq-tables: %s written\n", summary.c_str());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-tables: %s\n", error.what());
        return 2;
    }
    return 0;
}
