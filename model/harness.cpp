// RUDEL model harness

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vrudel_modulator.h"
#include "verilated.h"

namespace {

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "rudel_model: error: %s\n", message.c_str());
    std::exit(2);
}

double number(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE) {
        fail("not a number: '" + text + "' in " + where);
    }
    return value;
}

// Read "name value" lines
std::map<std::string, double> read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read " + path);
    std::map<std::string, double> values;
    std::string line;
    int count = 0;
    while (std::getline(file, line)) {
        ++count;
        std::istringstream fields(line);
        std::string name, text, extra;
        if (!(fields >> name)) continue;
        const std::string where = path + " line " + std::to_string(count);
        if (!(fields >> text) || (fields >> extra)) fail("expected 'name value' in " + where);
        if (values.count(name)) fail("parameter " + name + " given twice in " + where);
        values[name] = number(text, where);
    }
    return values;
}

// Read one current a line
std::vector<double> read_record(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read " + path);
    std::vector<double> values;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::string text, extra;
        const std::string where = path + " line " + std::to_string(values.size() + 1);
        if (!(fields >> text) || (fields >> extra)) fail("expected one current in " + where);
        const double value = number(text, where);
        if (!std::isfinite(value)) fail("current is not finite in " + where);
        values.push_back(value);
    }
    if (values.empty()) fail(path + " holds no clocks");
    return values;
}

class Parameters {
public:
    explicit Parameters(std::map<std::string, double> values) : values_(std::move(values)) {}

    double take(const std::string& name) {
        const auto found = values_.find(name);
        if (found == values_.end()) fail("missing parameter " + name);
        const double value = found->second;
        values_.erase(found);
        return value;
    }

    double finite(const std::string& name) {
        const double value = take(name);
        if (!std::isfinite(value)) fail("parameter " + name + " is not finite");
        return value;
    }

    void finish() const {
        if (!values_.empty()) fail("unknown parameter " + values_.begin()->first);
    }

private:
    std::map<std::string, double> values_;
};

void tick(Vrudel_modulator& model) {
    model.clk = 0;
    model.eval();
    model.clk = 1;
    model.eval();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) fail("usage: rudel_model PARAMETERS RECORD OUTPUT");
    const auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vrudel_modulator>(context.get());
    Parameters parameters(read_parameters(argv[1]));
    const std::vector<double> record = read_record(argv[2]);

    // Block parameters
    model->fs_hz = parameters.finite("fs_hz");
    model->vref_v = parameters.finite("vref_v");
    model->cint_f = parameters.finite("cint_f");
    model->cp_f = parameters.finite("cp_f");
    model->rdac1_ohm = parameters.finite("rdac1_ohm");
    model->r2_ohm = parameters.finite("r2_ohm");
    model->c2_f = parameters.finite("c2_f");
    model->cp2_f = parameters.finite("cp2_f");
    model->rdac2_ohm = parameters.finite("rdac2_ohm");
    model->dac2_arm_ohm = parameters.finite("dac2_arm_ohm");
    // An infinite rres_ohm leaves the resonator out
    model->rres_ohm = parameters.take("rres_ohm");
    model->ota1_gain = parameters.finite("ota1_gain");
    model->ota1_ugf_hz = parameters.finite("ota1_ugf_hz");
    model->ota1_offset_v = parameters.finite("ota1_offset_v");
    model->ota2_gain = parameters.finite("ota2_gain");
    model->ota2_ugf_hz = parameters.finite("ota2_ugf_hz");
    model->ota2_offset_v = parameters.finite("ota2_offset_v");
    model->comp_offset_v = parameters.finite("comp_offset_v");
    model->comp_memory_v = parameters.finite("comp_memory_v");
    model->dac1_sink_a = parameters.finite("dac1_sink_a");
    model->dac1_source_a = parameters.finite("dac1_source_a");
    model->dac1_delay_sink_s = parameters.finite("dac1_delay_sink_s");
    model->dac1_delay_source_s = parameters.finite("dac1_delay_source_s");
    model->dac2_delay_s = parameters.finite("dac2_delay_s");
    model->dac1_array_delay_s = parameters.finite("dac1_array_delay_s");
    model->noise_white_a2hz = parameters.finite("noise_white_a2hz");
    model->noise_flicker_a2 = parameters.finite("noise_flicker_a2");
    if (std::isnan(model->rres_ohm)) fail("parameter rres_ohm is NaN");

    // Run settings
    const double noise = parameters.finite("noise");
    const double seed = parameters.finite("seed");
    const double start_bit = parameters.finite("start_bit");
    if (noise != 0 && noise != 1) fail("noise must be 0 or 1");
    if (seed < 0 || seed >= 9007199254740992.0 || seed != std::floor(seed)) {
        fail("seed must be an integer from 0 to 2^53");
    }
    if (start_bit != 1 && start_bit != -1) fail("start_bit must be +1 or -1");
    model->noise_enable = noise == 1;
    model->seed = static_cast<uint64_t>(seed);
    model->start_bit = start_bit == 1;
    model->start_x1_v = parameters.finite("start_x1_v");
    model->start_ota1_input_v = parameters.finite("start_ota1_input_v");
    model->start_x2_v = parameters.finite("start_x2_v");
    model->start_ota2_input_v = parameters.finite("start_ota2_input_v");
    parameters.finish();
    if (record.size() > 1000000000) fail("record longer than 1e9 clocks");
    model->record_clocks = static_cast<int>(record.size());

    // Load, then one edge a clock
    model->load = 1;
    tick(*model);
    if (context->gotFinish()) fail("model stopped at load");
    model->load = 0;

    FILE* output = std::fopen(argv[3], "w");
    if (!output) fail(std::string("cannot write ") + argv[3]);
    for (const double current : record) {
        model->current_a = current;
        tick(*model);
        if (context->gotFinish()) fail("model stopped");
        std::fprintf(output, "%d %.17g %.17g %.17g %.17g\n", model->bit_out ? 1 : -1, model->x1_v,
                     model->x2_v, model->ota1_input_v, model->ota2_input_v);
    }

    // Write the state after the last clock
    // One more edge presents it on the outputs, and its own clock is dropped.
    model->current_a = 0;
    tick(*model);
    if (context->gotFinish()) fail("model stopped");
    std::fprintf(output, "end %.17g %.17g %.17g %.17g\n", model->x1_v, model->x2_v,
                 model->ota1_input_v, model->ota2_input_v);
    model->final();
    if (std::ferror(output) || std::fclose(output) != 0) fail(std::string("cannot finish ") + argv[3]);
    return 0;
}
