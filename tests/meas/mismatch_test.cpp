// Mismatch draw and flattening tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/mismatch.hpp"
#include "meas/netlist.hpp"

#include <cmath>
#include <map>
#include <string>

namespace {

std::string mismatch_case(const std::string& name) { return check::case_dir() + "/../mismatch/" + name; }

const std::vector<std::string> models = {"nmos_lvt", "pmos_lvt"};

std::map<std::string, meas::FlatElement> flat_pair(const std::string& file) {
    meas::Netlist netlist;
    netlist.read(mismatch_case(file));
    std::map<std::string, meas::FlatElement> by_path;
    for (const auto& element : meas::flatten(netlist, "pair", models)) by_path[element.path] = element;
    return by_path;
}

double parameter(const meas::FlatElement& element, const std::string& name) {
    for (const auto& token : element.tokens)
        if (token.compare(0, name.size() + 1, name + "=") == 0) return meas::evaluate(token.substr(name.size() + 1), name);
    return NAN;
}

// An unrelated device added to the netlist leaves every other draw alone.
bool pair_has_same_paths_after_edit() {
    auto before = flat_pair("pair.sp");
    auto after = flat_pair("pair_edited.sp");
    if (after.size() != before.size() + 1 || !after.count("nextra")) return false;
    for (const auto& [path, element] : before) {
        if (!after.count(path)) return false;
        if (element.transistor && meas::threshold_offset(7, path, element.fins, 15e-3) !=
                                      meas::threshold_offset(7, path, after[path].fins, 15e-3))
            return false;
    }
    return true;
}

}  // namespace

TEST(mismatch_flatten_paths_nodes_and_fins) {
    auto pair = flat_pair("pair.sp");
    EXPECT(pair.size() == 6);
    EXPECT(pair.count("ntail") && pair.count("xleft.nin") && pair.count("xright.nin") && pair.count("xleft.rload"));

    // names, ports and internal nodes
    const auto& left = pair["xleft.nin"];
    EXPECT(left.tokens[0] == "n.xleft.nin");
    EXPECT(left.tokens[1] == "outp" && left.tokens[2] == "inp" && left.tokens[3] == "tail" && left.tokens[4] == "vss");
    EXPECT(pair["xright.nin"].tokens[1] == "outn" && pair["xright.nin"].tokens[2] == "inn");
    EXPECT(pair["xleft.rload"].tokens[2] == "vss");

    // the instance's fins=16 against the default of 4, and expressions kept for ngspice
    EXPECT(left.transistor && pair["xright.nin"].transistor && !pair["xleft.rload"].transistor);
    EXPECT_NEAR(left.fins, 16, 0);
    EXPECT_NEAR(pair["xright.nin"].fins, 4, 0);
    EXPECT_NEAR(parameter(left, "nfin"), 16, 0);
    EXPECT(pair["xleft.rload"].tokens[3] == "{10k*rspread}");
    EXPECT(pair["cw1"].tokens[3] == "{0.15f*cspread*wires}");
}

TEST(mismatch_draw_is_keyed_by_seed_and_path) {
    // the same path draws the same value, whatever else the netlist holds
    double left = meas::threshold_offset(7, "xleft.nin", 16, 15e-3);
    double again = meas::threshold_offset(7, "xleft.nin", 16, 15e-3);
    EXPECT(left == again);
    EXPECT(pair_has_same_paths_after_edit());

    // other paths and other seeds draw other values
    EXPECT(meas::mismatch_normal(7, "xleft.nin") != meas::mismatch_normal(7, "xright.nin"));
    EXPECT(meas::mismatch_normal(7, "xleft.nin") != meas::mismatch_normal(8, "xleft.nin"));
    EXPECT(meas::mismatch_normal(1, "xsme.ninp") != meas::mismatch_normal(1, "xsmo.ninp"));

    // sigma falls with the root of the fins
    EXPECT_NEAR(meas::threshold_offset(3, "xrx.ninpp", 4, 15e-3) / meas::threshold_offset(3, "xrx.ninpp", 1, 15e-3), 0.5,
                1e-12);
    EXPECT_ERROR(meas::threshold_offset(3, "", 4, 15e-3));
    EXPECT_ERROR(meas::threshold_offset(3, "xrx.ninpp", 0.5, 15e-3));
}

TEST(mismatch_spread_is_sigma_over_root_fins) {
    // 2000 four-fin devices: mean near 0 and standard deviation near 7.5 mV
    std::string text = ".subckt unit g vss\nNm d g vss vss nmos_lvt l=20n nfin=4\n.ends unit\n.subckt many g vss\n";
    for (int k = 0; k < 2000; ++k) text += "x" + std::to_string(k) + " g vss unit\n";
    text += ".ends many\n";
    meas::Netlist netlist;
    netlist.read_text(text, "many");
    auto elements = meas::flatten(netlist, "many", models);
    EXPECT(elements.size() == 2000);
    double sum = 0, square = 0;
    for (const auto& element : elements) {
        double offset = meas::threshold_offset(11, element.path, element.fins, 15e-3);
        sum += offset;
        square += offset * offset;
    }
    double mean = sum / elements.size();
    double sigma = std::sqrt(square / elements.size() - mean * mean);
    EXPECT_NEAR(mean * 1e3, 0, 0.5);
    EXPECT_NEAR(sigma * 1e3, 7.5, 0.4);
}

TEST(mismatch_flatten_refuses_bad_netlists) {
    meas::Netlist netlist;
    EXPECT_ERROR(netlist.read(mismatch_case("missing.sp")));
    EXPECT_ERROR(meas::Netlist().read(mismatch_case("unbalanced.sp")));
    EXPECT_ERROR(meas::Netlist().read(mismatch_case("no_ends.sp")));

    meas::Netlist ports;
    ports.read(mismatch_case("wrong_ports.sp"));
    EXPECT_ERROR(meas::flatten(ports, "top", models));

    meas::Netlist fins;
    fins.read(mismatch_case("no_fins.sp"));
    EXPECT_ERROR(meas::flatten(fins, "top", models));

    meas::Netlist pair;
    pair.read(mismatch_case("pair_edited.sp"));
    EXPECT_ERROR(meas::flatten(pair, "nosuchcell", models));
    EXPECT_ERROR(meas::flatten(pair, "pair", {"nmos_lvt"}));
}

TEST(tool_mismatch_writes_a_flat_cell) {
    std::string out;
    std::string tool = check::bin_dir() + "/tisdq-mismatch";
    std::string list = check::scratch_dir() + "/pair_list.txt";
    EXPECT(check::run(tool + " --top pair --seed 5 --name pair_s5 --list " + list + " " + mismatch_case("pair.sp") +
                          " 2>/dev/null",
                      &out) == 0);
    EXPECT(out.find(".subckt pair_s5 inp inn outp outn vss\n") != std::string::npos);
    EXPECT(out.find(".ends pair_s5") != std::string::npos);

    // the written offset of one device is sigma / sqrt(16) times its normal value
    char expected[64];
    std::snprintf(expected, sizeof expected, "delvtrand=%.6e", meas::threshold_offset(5, "xleft.nin", 16, 15e-3));
    EXPECT(out.find(std::string("n.xleft.nin outp inp tail vss nmos_lvt l=20n nfin={(16)} ") + expected) !=
           std::string::npos);

    // a missing netlist or top cell fails
    EXPECT(check::run(tool + " --top pair --seed 5 " + mismatch_case("missing.sp") + " >/dev/null 2>&1") != 0);
    EXPECT(check::run(tool + " --top nothing --seed 5 " + mismatch_case("pair.sp") + " >/dev/null 2>&1") != 0);
    EXPECT(check::run(tool + " --seed 5 " + mismatch_case("pair.sp") + " >/dev/null 2>&1") != 0);
}
