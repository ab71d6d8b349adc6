#include "charlib/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>
#include <tuple>

namespace tarsize::charlib {

namespace {

const std::vector<std::string> timing_tables = {"cell_rise",       "rise_transition", "cell_fall",
                                                "fall_transition", "rise_constraint", "fall_constraint"};
const std::vector<std::string> power_tables = {"rise_power", "fall_power"};

bool known(const std::vector<std::string> &names, const std::string &name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

bool increasing(const std::vector<double> &index) {
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1])) return false;
    return true;
}

// Empty when the table is sound, otherwise what is wrong with it
std::string table_fault(const Table &table) {
    const auto &values = table.values;
    if (table.index_1.empty()) {
        if (!table.index_2.empty()) return "index_2 without index_1";
        if (values.size() != 1 || values.front().size() != 1) return "a scalar table must hold exactly one value";
        return "";
    }
    if (table.variable_1.empty()) return "index_1 without variable_1";
    if (!increasing(table.index_1)) return "index_1 does not increase";

    if (table.index_2.empty()) {
        if (!table.variable_2.empty()) return "variable_2 without index_2";
        if (values.size() != 1)
            return "a one-dimensional table must hold one row of values, not " + std::to_string(values.size());
        if (values.front().size() != table.index_1.size())
            return "values has " + std::to_string(values.front().size()) + " entries, index_1 has " +
                   std::to_string(table.index_1.size());
        return "";
    }
    if (table.variable_2.empty()) return "index_2 without variable_2";
    if (!increasing(table.index_2)) return "index_2 does not increase";
    if (values.size() != table.index_1.size())
        return "values has " + std::to_string(values.size()) + " rows, index_1 has " +
               std::to_string(table.index_1.size());
    for (std::size_t i = 0; i < values.size(); ++i)
        if (values[i].size() != table.index_2.size())
            return "values row " + std::to_string(i + 1) + " has " + std::to_string(values[i].size()) +
                   " entries, index_2 has " + std::to_string(table.index_2.size());
    return "";
}

// writer

// %.8g keeps a value within 5e-8 relative, well inside the 1e-6 a round trip must hold
std::string number(double value, const std::string &where) {
    if (!std::isfinite(value)) throw LibertyError(where + ": value is not finite");
    char text[32];
    std::snprintf(text, sizeof text, "%.8g", value);
    std::string result = text;
    return result == "-0" ? "0" : result;
}

std::string number_list(const std::vector<double> &values, const std::string &where) {
    std::string text;
    for (double value : values) {
        if (!text.empty()) text += ", ";
        text += number(value, where);
    }
    return text;
}

struct Template {
    bool power = false;
    std::string name;
    std::string variable_1, variable_2;
    std::vector<double> index_1, index_2;
};

using TemplateKey = std::tuple<std::string, std::string, std::string, std::vector<double>, std::vector<double>>;

class Writer {
  public:
    explicit Writer(const Library &library) : library_(library) {}

    std::string text() {
        if (library_.name.empty()) throw LibertyError("library has no name");
        if (library_.generated_by.empty()) throw LibertyError(library_.name + ": generated_by is empty");
        if (library_.generated_by.find("*/") != std::string::npos)
            throw LibertyError(library_.name + ": generated_by must not contain */");

        for (const Cell &cell : library_.cells) collect_templates(cell);

        out_ << "/* " << library_.generated_by << " */\n";
        out_ << "library (" << library_.name << ") {\n";
        write_header();
        for (const Template &shape : templates_) write_template(shape);
        for (const Cell &cell : library_.cells) write_cell(cell);
        out_ << "}\n";
        return out_.str();
    }

  private:
    const Library &library_;
    std::ostringstream out_;
    std::vector<Template> templates_;
    std::map<TemplateKey, std::string> template_names_;

    static std::string kind(const std::string &table_name, const std::string &timing_type) {
        if (known(power_tables, table_name)) return "energy";
        if (table_name == "rise_constraint" || table_name == "fall_constraint")
            return timing_type == "min_pulse_width" || timing_type == "minimum_period" ? "width" : "constraint";
        return "delay";
    }

    static TemplateKey key(const std::string &kind, const Table &table) {
        return {kind, table.variable_1, table.variable_2, table.index_1, table.index_2};
    }

    void check_table(const Table &table, const std::string &where) const {
        std::string fault = table_fault(table);
        if (!fault.empty()) throw LibertyError(where + ": " + fault);
        for (const auto &row : table.values)
            for (double value : row) number(value, where);
        for (double value : table.index_1) number(value, where + " index_1");
        for (double value : table.index_2) number(value, where + " index_2");
    }

    void add_template(const std::string &kind, const Table &table) {
        if (table.index_1.empty()) return;
        TemplateKey found = key(kind, table);
        if (template_names_.count(found)) return;

        std::string shape = std::to_string(table.index_1.size());
        if (!table.index_2.empty()) shape += "x" + std::to_string(table.index_2.size());
        std::string base = kind + "_" + shape, name = base;
        std::set<std::string> taken;
        for (const Template &existing : templates_) taken.insert(existing.name);
        for (int count = 2; taken.count(name); ++count) name = base + "_" + std::to_string(count);

        template_names_[found] = name;
        templates_.push_back(
            {kind == "energy", name, table.variable_1, table.variable_2, table.index_1, table.index_2});
    }

    void collect_templates(const Cell &cell) {
        std::set<std::string> pin_names;
        for (const Pin &pin : cell.pins) pin_names.insert(pin.name);

        for (const Pin &pin : cell.pins) {
            std::string where = cell.name + " pin " + pin.name;
            for (const Timing &timing : pin.timing) {
                std::string arc = where + " timing " + timing.related_pin + " " + timing.timing_type;
                if (!pin_names.count(timing.related_pin))
                    throw LibertyError(arc + ": related_pin is not a pin of the cell");
                if (timing.timing_type.empty()) throw LibertyError(arc + ": no timing_type");
                if (timing.tables.empty()) throw LibertyError(arc + ": no tables");
                for (const auto &[name, table] : timing.tables) {
                    if (!known(timing_tables, name)) throw LibertyError(arc + ": unknown table " + name);
                    check_table(table, arc + " " + name);
                    add_template(kind(name, timing.timing_type), table);
                }
            }
            for (const Power &power : pin.power) {
                std::string group = where + " internal_power " + power.related_pin;
                if (!power.related_pin.empty() && !pin_names.count(power.related_pin))
                    throw LibertyError(group + ": related_pin is not a pin of the cell");
                if (power.tables.empty()) throw LibertyError(group + ": no tables");
                for (const auto &[name, table] : power.tables) {
                    if (!known(power_tables, name)) throw LibertyError(group + ": unknown table " + name);
                    check_table(table, group + " " + name);
                    add_template("energy", table);
                }
            }
        }
    }

    void write_header() {
        std::string where = library_.name;
        double max_transition = 0, max_capacitance = 0;
        for (const Cell &cell : library_.cells)
            for (const Pin &pin : cell.pins) {
                max_transition = std::max(max_transition, pin.max_transition);
                max_capacitance = std::max(max_capacitance, pin.max_capacitance);
            }

        out_ << "  delay_model : table_lookup;\n"
             << "  capacitive_load_unit (1,pf);\n"
             << "  current_unit : \"1uA\";\n"
             << "  leakage_power_unit : \"1pW\";\n"
             << "  pulling_resistance_unit : \"1kohm\";\n"
             << "  time_unit : \"1ns\";\n"
             << "  voltage_unit : \"1V\";\n"
             << "  default_cell_leakage_power : 0;\n"
             << "  default_fanout_load : 1;\n";
        if (max_capacitance > 0) out_ << "  default_max_capacitance : " << number(max_capacitance, where) << ";\n";
        if (max_transition > 0) out_ << "  default_max_transition : " << number(max_transition, where) << ";\n";
        out_ << "  input_threshold_pct_fall : 50;\n"
             << "  input_threshold_pct_rise : 50;\n"
             << "  nom_process : " << number(library_.process, where) << ";\n"
             << "  nom_temperature : " << number(library_.temperature, where) << ";\n"
             << "  nom_voltage : " << number(library_.voltage, where) << ";\n"
             << "  output_threshold_pct_fall : 50;\n"
             << "  output_threshold_pct_rise : 50;\n"
             << "  slew_derate_from_library : 1;\n"
             << "  slew_lower_threshold_pct_fall : 20;\n"
             << "  slew_lower_threshold_pct_rise : 20;\n"
             << "  slew_upper_threshold_pct_fall : 80;\n"
             << "  slew_upper_threshold_pct_rise : 80;\n";
        out_ << "  operating_conditions (" << library_.name << ") {\n"
             << "    process : " << number(library_.process, where) << ";\n"
             << "    temperature : " << number(library_.temperature, where) << ";\n"
             << "    voltage : " << number(library_.voltage, where) << ";\n"
             << "  }\n"
             << "  default_operating_conditions : " << library_.name << ";\n";
    }

    void write_template(const Template &shape) {
        out_ << "  " << (shape.power ? "power_lut_template" : "lu_table_template") << " (" << shape.name << ") {\n";
        out_ << "    variable_1 : " << shape.variable_1 << ";\n";
        if (!shape.variable_2.empty()) out_ << "    variable_2 : " << shape.variable_2 << ";\n";
        out_ << "    index_1 (\"" << number_list(shape.index_1, shape.name) << "\");\n";
        if (!shape.index_2.empty()) out_ << "    index_2 (\"" << number_list(shape.index_2, shape.name) << "\");\n";
        out_ << "  }\n";
    }

    void write_table(const std::string &indent, const std::string &group, const std::string &kind,
                     const Table &table, const std::string &where) {
        std::string name = table.index_1.empty() ? "scalar" : template_names_.at(key(kind, table));
        out_ << indent << group << " (" << name << ") {\n";
        if (!table.index_1.empty()) out_ << indent << "  index_1 (\"" << number_list(table.index_1, where) << "\");\n";
        if (!table.index_2.empty()) out_ << indent << "  index_2 (\"" << number_list(table.index_2, where) << "\");\n";
        out_ << indent << "  values ( \\\n";
        for (std::size_t i = 0; i < table.values.size(); ++i)
            out_ << indent << "    \"" << number_list(table.values[i], where) << "\""
                 << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
        out_ << indent << "  );\n" << indent << "}\n";
    }

    void write_tables(const std::string &indent, const std::vector<std::string> &order,
                      const std::map<std::string, Table> &tables, const std::string &timing_type,
                      const std::string &where) {
        for (const std::string &name : order) {
            auto found = tables.find(name);
            if (found != tables.end())
                write_table(indent, name, kind(name, timing_type), found->second, where + " " + name);
        }
    }

    void write_pin(const Cell &cell, const Pin &pin) {
        std::string where = cell.name + " pin " + pin.name;
        bool input = pin.direction == "input" || pin.direction == "inout";
        bool output = pin.direction == "output" || pin.direction == "inout";
        if (!input && !output) throw LibertyError(where + ": direction '" + pin.direction + "' is not input or output");

        out_ << "    pin (" << pin.name << ") {\n";
        if (pin.clock) out_ << "      clock : true;\n";
        out_ << "      direction : " << pin.direction << ";\n";
        if (output && !pin.function.empty()) out_ << "      function : \"" << pin.function << "\";\n";
        if (output) out_ << "      max_capacitance : " << number(pin.max_capacitance, where) << ";\n";
        if (input) {
            out_ << "      max_transition : " << number(pin.max_transition, where) << ";\n"
                 << "      capacitance : " << number(pin.capacitance, where) << ";\n"
                 << "      rise_capacitance : " << number(pin.rise_capacitance, where) << ";\n"
                 << "      rise_capacitance_range (" << number(pin.rise_capacitance_range.first, where) << ", "
                 << number(pin.rise_capacitance_range.second, where) << ");\n"
                 << "      fall_capacitance : " << number(pin.fall_capacitance, where) << ";\n"
                 << "      fall_capacitance_range (" << number(pin.fall_capacitance_range.first, where) << ", "
                 << number(pin.fall_capacitance_range.second, where) << ");\n";
        }

        for (const Timing &timing : pin.timing) {
            out_ << "      timing () {\n"
                 << "        related_pin : \"" << timing.related_pin << "\";\n";
            if (!timing.timing_sense.empty()) out_ << "        timing_sense : " << timing.timing_sense << ";\n";
            out_ << "        timing_type : " << timing.timing_type << ";\n";
            if (!timing.when.empty()) out_ << "        when : \"" << timing.when << "\";\n";
            write_tables("        ", timing_tables, timing.tables, timing.timing_type,
                         where + " timing " + timing.related_pin);
            out_ << "      }\n";
        }

        for (const Power &power : pin.power) {
            out_ << "      internal_power () {\n";
            if (!power.related_pin.empty()) out_ << "        related_pin : \"" << power.related_pin << "\";\n";
            if (!power.when.empty()) out_ << "        when : \"" << power.when << "\";\n";
            write_tables("        ", power_tables, power.tables, "", where + " internal_power");
            out_ << "      }\n";
        }
        out_ << "    }\n";
    }

    void write_cell(const Cell &cell) {
        std::string where = cell.name;
        out_ << "  cell (" << cell.name << ") {\n"
             << "    area : " << number(cell.area, where) << ";\n"
             << "    cell_leakage_power : " << number(cell.leakage, where) << ";\n";
        for (const Leakage &leakage : cell.leakages) {
            out_ << "    leakage_power () {\n"
                 << "      value : " << number(leakage.value, where + " leakage_power") << ";\n";
            if (!leakage.when.empty()) out_ << "      when : \"" << leakage.when << "\";\n";
            out_ << "    }\n";
        }
        for (const Pin &pin : cell.pins) write_pin(cell, pin);
        out_ << "  }\n";
    }
};

// reader

struct Token {
    enum Kind { Word, String, Symbol, End } kind = End;
    std::string text;
    int line = 0;
};

class Lexer {
  public:
    Lexer(const std::string &text, const std::string &source) : text_(text), source_(source) {}

    std::string first_comment;

    std::vector<Token> tokens() {
        std::vector<Token> result;
        bool first = true;
        while (true) {
            skip_space();
            if (position_ >= text_.size()) break;
            char c = text_[position_];

            if (starts_with("/*")) {
                int opened = line_;
                std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos) fail(opened, "comment is not closed");
                std::string body = text_.substr(position_ + 2, close - position_ - 2);
                if (first) first_comment = trim(body);
                line_ += static_cast<int>(std::count(body.begin(), body.end(), '\n'));
                position_ = close + 2;
                first = false;
                continue;
            }
            if (starts_with("//")) {
                while (position_ < text_.size() && text_[position_] != '\n') ++position_;
                continue;
            }
            first = false;

            if (c == '"') {
                result.push_back({Token::String, quoted(), line_});
            } else if (std::string("(){}:;,").find(c) != std::string::npos) {
                result.push_back({Token::Symbol, std::string(1, c), line_});
                ++position_;
            } else {
                std::size_t start = position_;
                while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
                       std::string("(){}:;,\"\\").find(text_[position_]) == std::string::npos && !starts_with("/*"))
                    ++position_;
                if (position_ == start) fail(line_, std::string("stray '") + c + "'");
                result.push_back({Token::Word, text_.substr(start, position_ - start), line_});
            }
        }
        result.push_back({Token::End, "", line_});
        return result;
    }

  private:
    const std::string &text_;
    std::string source_;
    std::size_t position_ = 0;
    int line_ = 1;

    [[noreturn]] void fail(int line, const std::string &message) const {
        throw LibertyError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    static std::string trim(const std::string &text) {
        std::size_t start = text.find_first_not_of(" \t\r\n*");
        if (start == std::string::npos) return "";
        std::size_t end = text.find_last_not_of(" \t\r\n*");
        return text.substr(start, end - start + 1);
    }

    bool starts_with(const char *prefix) const {
        return text_.compare(position_, std::char_traits<char>::length(prefix), prefix) == 0;
    }

    // a backslash before the end of a line continues it, with or without trailing blanks
    bool continuation() {
        if (text_[position_] != '\\') return false;
        std::size_t next = position_ + 1;
        while (next < text_.size() && (text_[next] == ' ' || text_[next] == '\t' || text_[next] == '\r')) ++next;
        if (next < text_.size() && text_[next] != '\n') return false;
        position_ = next < text_.size() ? next + 1 : next;
        ++line_;
        return true;
    }

    void skip_space() {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (!continuation()) {
                return;
            }
        }
    }

    std::string quoted() {
        int opened = line_;
        std::string value;
        ++position_;
        while (true) {
            if (position_ >= text_.size()) fail(opened, "string is not closed");
            char c = text_[position_];
            if (c == '"') {
                ++position_;
                return value;
            }
            if (c == '\\' && continuation()) continue;
            if (c == '\n') ++line_;
            if (c == '\\' && position_ + 1 < text_.size()) {
                value += c;
                ++position_;
                c = text_[position_];
            }
            value += c;
            ++position_;
        }
    }
};

struct Statement {
    enum Kind { Simple, Complex, Group } kind = Simple;
    std::string name;
    std::vector<std::string> arguments;
    std::vector<int> argument_lines;
    std::vector<Statement> children;
    int line = 0;
};

class Parser {
  public:
    Parser(std::vector<Token> tokens, const std::string &source) : tokens_(std::move(tokens)), source_(source) {}

    std::vector<Statement> file() { return block(nullptr); }

  private:
    std::vector<Token> tokens_;
    std::string source_;
    std::size_t next_ = 0;

    [[noreturn]] void fail(int line, const std::string &message) const {
        throw LibertyError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    const Token &peek() const { return tokens_[next_]; }
    const Token &take() { return tokens_[std::min(next_++, tokens_.size() - 1)]; }

    bool symbol(const char *text) const { return peek().kind == Token::Symbol && peek().text == text; }

    void expect(const char *text, const std::string &after) {
        if (!symbol(text)) {
            const Token &found = peek();
            fail(found.line, std::string("expected '") + text + "' after " + after + ", found " +
                                 (found.kind == Token::End ? "the end of the text" : "'" + found.text + "'"));
        }
        take();
    }

    std::vector<Statement> block(const Statement *group) {
        std::vector<Statement> statements;
        while (true) {
            const Token &token = peek();
            if (token.kind == Token::End) {
                if (group)
                    fail(token.line, "group " + group->name + " opened on line " + std::to_string(group->line) +
                                         " is not closed");
                return statements;
            }
            if (token.kind == Token::Symbol && token.text == "}") {
                if (!group) fail(token.line, "'}' closes no group");
                take();
                return statements;
            }
            statements.push_back(statement());
        }
    }

    Statement statement() {
        const Token &name = take();
        if (name.kind != Token::Word) fail(name.line, "expected a name, found '" + name.text + "'");
        Statement result;
        result.name = name.text;
        result.line = name.line;

        if (symbol(":")) {
            take();
            const Token &value = take();
            if (value.kind != Token::Word && value.kind != Token::String)
                fail(value.line, "attribute " + result.name + " has no value");
            result.arguments.push_back(value.text);
            result.argument_lines.push_back(value.line);
            expect(";", result.name + " : " + value.text);
            return result;
        }

        expect("(", result.name);
        while (!symbol(")")) {
            const Token &argument = take();
            if (argument.kind != Token::Word && argument.kind != Token::String)
                fail(argument.line, "unexpected '" + argument.text + "' in the arguments of " + result.name);
            result.arguments.push_back(argument.text);
            result.argument_lines.push_back(argument.line);
            if (symbol(",")) take();
            else if (!symbol(")")) fail(peek().line, "expected ',' or ')' in the arguments of " + result.name);
        }
        take();

        if (symbol("{")) {
            take();
            result.kind = Statement::Group;
            result.children = block(&result);
        } else {
            result.kind = Statement::Complex;
            expect(";", result.name + " (...)");
        }
        return result;
    }
};

class Builder {
  public:
    explicit Builder(const std::string &source) : source_(source) {}

    Library library(const std::vector<Statement> &statements, const std::string &first_comment) {
        const Statement *group = nullptr;
        for (const Statement &statement : statements) {
            if (statement.kind != Statement::Group || statement.name != "library")
                fail(statement, "only a library group may stand at the top, found " + statement.name);
            if (group) fail(statement, "a second library group");
            group = &statement;
        }
        if (!group) throw LibertyError(source_ + ": no library group");
        if (group->arguments.size() != 1) fail(*group, "library needs exactly one name");

        Library result;
        result.name = group->arguments.front();
        result.generated_by = first_comment;
        for (const Statement &statement : group->children) {
            const std::string &name = statement.name;
            if (name == "nom_process") result.process = simple_number(statement);
            else if (name == "nom_temperature") result.temperature = simple_number(statement);
            else if (name == "nom_voltage") result.voltage = simple_number(statement);
            else if (name == "time_unit") unit(statement, "1ns");
            else if (name == "voltage_unit") unit(statement, "1V");
            else if (name == "leakage_power_unit") unit(statement, "1pW");
            else if (name == "capacitive_load_unit") capacitive_unit(statement);
            else if (statement.kind == Statement::Group &&
                     (name == "lu_table_template" || name == "power_lut_template"))
                template_group(statement);
            else if (statement.kind == Statement::Group && name == "cell")
                result.cells.push_back(cell(statement));
        }
        return result;
    }

  private:
    std::string source_;
    std::map<std::string, Table> templates_;

    [[noreturn]] void fail(const Statement &statement, const std::string &message, int line = 0) const {
        throw LibertyError(source_ + ":" + std::to_string(line ? line : statement.line) + ": " + message);
    }

    double parse(const Statement &statement, std::size_t argument, const std::string &text) const {
        std::size_t start = text.find_first_not_of(" \t\r\n");
        std::size_t end = text.find_last_not_of(" \t\r\n");
        std::string word = start == std::string::npos ? "" : text.substr(start, end - start + 1);
        char *stop = nullptr;
        double value = word.empty() ? 0 : std::strtod(word.c_str(), &stop);
        if (word.empty() || stop != word.c_str() + word.size() || !std::isfinite(value))
            fail(statement, statement.name + ": '" + word + "' is not a number", statement.argument_lines.at(argument));
        return value;
    }

    double parse(const Statement &statement, std::size_t argument) const {
        return parse(statement, argument, statement.arguments.at(argument));
    }

    std::vector<double> list(const Statement &statement, std::size_t argument) const {
        const std::string &text = statement.arguments.at(argument);
        std::vector<double> values;
        std::size_t start = 0;
        while (true) {
            std::size_t comma = text.find(',', start);
            values.push_back(parse(statement, argument, text.substr(start, comma - start)));
            if (comma == std::string::npos) return values;
            start = comma + 1;
        }
    }

    const std::string &simple(const Statement &statement) const {
        if (statement.kind != Statement::Simple) fail(statement, statement.name + " must be a simple attribute");
        return statement.arguments.front();
    }

    double simple_number(const Statement &statement) const {
        simple(statement);
        return parse(statement, 0);
    }

    void unit(const Statement &statement, const std::string &expected) const {
        if (simple(statement) != expected)
            fail(statement, statement.name + " is " + simple(statement) + ", only " + expected + " is read");
    }

    void capacitive_unit(const Statement &statement) const {
        std::string scale = statement.arguments.size() == 2 ? statement.arguments[1] : "";
        std::transform(scale.begin(), scale.end(), scale.begin(), [](unsigned char c) { return std::tolower(c); });
        if (statement.kind != Statement::Complex || scale != "pf" || parse(statement, 0) != 1)
            fail(statement, "capacitive_load_unit must be (1,pf)");
    }

    std::vector<double> index(const Statement &statement) const {
        if (statement.kind != Statement::Complex || statement.arguments.size() != 1)
            fail(statement, statement.name + " needs one quoted list");
        return list(statement, 0);
    }

    void template_group(const Statement &group) {
        if (group.arguments.size() != 1) fail(group, group.name + " needs exactly one name");
        Table shape;
        for (const Statement &statement : group.children) {
            if (statement.name == "variable_1") shape.variable_1 = simple(statement);
            else if (statement.name == "variable_2") shape.variable_2 = simple(statement);
            else if (statement.name == "index_1") shape.index_1 = index(statement);
            else if (statement.name == "index_2") shape.index_2 = index(statement);
        }
        templates_[group.arguments.front()] = shape;
    }

    Table table(const Statement &group) {
        if (group.arguments.size() != 1) fail(group, group.name + " needs exactly one template name");
        const std::string &name = group.arguments.front();
        Table result;
        if (name != "scalar") {
            auto found = templates_.find(name);
            if (found == templates_.end())
                fail(group, group.name + " names template " + name + ", which is not defined");
            result = found->second;
        }

        bool has_values = false;
        for (const Statement &statement : group.children) {
            if (statement.name == "index_1") result.index_1 = index(statement);
            else if (statement.name == "index_2") result.index_2 = index(statement);
            else if (statement.name == "values") {
                if (statement.kind != Statement::Complex || statement.arguments.empty())
                    fail(statement, "values needs at least one quoted row");
                result.values.clear();
                for (std::size_t row = 0; row < statement.arguments.size(); ++row)
                    result.values.push_back(list(statement, row));
                has_values = true;
            }
        }
        if (!has_values) fail(group, group.name + " has no values");
        std::string fault = table_fault(result);
        if (!fault.empty()) fail(group, group.name + ": " + fault);
        return result;
    }

    Timing timing(const Statement &group) {
        Timing result;
        for (const Statement &statement : group.children) {
            const std::string &name = statement.name;
            if (name == "related_pin") result.related_pin = simple(statement);
            else if (name == "timing_type") result.timing_type = simple(statement);
            else if (name == "timing_sense") result.timing_sense = simple(statement);
            else if (name == "when") result.when = simple(statement);
            else if (statement.kind == Statement::Group && known(timing_tables, name))
                result.tables[name] = table(statement);
        }
        if (result.timing_type.empty()) result.timing_type = "combinational";
        return result;
    }

    Power power(const Statement &group) {
        Power result;
        for (const Statement &statement : group.children) {
            const std::string &name = statement.name;
            if (name == "related_pin") result.related_pin = simple(statement);
            else if (name == "when") result.when = simple(statement);
            else if (statement.kind == Statement::Group && known(power_tables, name))
                result.tables[name] = table(statement);
        }
        return result;
    }

    std::pair<double, double> range(const Statement &statement) const {
        if (statement.kind != Statement::Complex || statement.arguments.size() != 2)
            fail(statement, statement.name + " needs two numbers");
        return {parse(statement, 0), parse(statement, 1)};
    }

    Pin pin(const Statement &group) {
        Pin result;
        for (const Statement &statement : group.children) {
            const std::string &name = statement.name;
            if (name == "direction") result.direction = simple(statement);
            else if (name == "function") result.function = simple(statement);
            else if (name == "clock") {
                const std::string &value = simple(statement);
                if (value != "true" && value != "false") fail(statement, "clock is '" + value + "', not true or false");
                result.clock = value == "true";
            }
            else if (name == "capacitance") result.capacitance = simple_number(statement);
            else if (name == "rise_capacitance") result.rise_capacitance = simple_number(statement);
            else if (name == "fall_capacitance") result.fall_capacitance = simple_number(statement);
            else if (name == "rise_capacitance_range") result.rise_capacitance_range = range(statement);
            else if (name == "fall_capacitance_range") result.fall_capacitance_range = range(statement);
            else if (name == "max_transition") result.max_transition = simple_number(statement);
            else if (name == "max_capacitance") result.max_capacitance = simple_number(statement);
            else if (statement.kind == Statement::Group && name == "timing")
                result.timing.push_back(timing(statement));
            else if (statement.kind == Statement::Group && name == "internal_power")
                result.power.push_back(power(statement));
        }
        return result;
    }

    Cell cell(const Statement &group) {
        if (group.arguments.size() != 1) fail(group, "cell needs exactly one name");
        Cell result;
        result.name = group.arguments.front();
        for (const Statement &statement : group.children) {
            const std::string &name = statement.name;
            if (name == "area") result.area = simple_number(statement);
            else if (name == "cell_leakage_power") result.leakage = simple_number(statement);
            else if (statement.kind == Statement::Group && name == "leakage_power") {
                Leakage leakage;
                bool has_value = false;
                for (const Statement &inner : statement.children) {
                    if (inner.name == "value") {
                        leakage.value = simple_number(inner);
                        has_value = true;
                    } else if (inner.name == "when") {
                        leakage.when = simple(inner);
                    }
                }
                if (!has_value) fail(statement, "leakage_power has no value");
                result.leakages.push_back(leakage);
            } else if (statement.kind == Statement::Group && name == "pin") {
                if (statement.arguments.empty()) fail(statement, "pin has no name");
                Pin read = pin(statement);
                for (const std::string &pin_name : statement.arguments) {
                    read.name = pin_name;
                    result.pins.push_back(read);
                }
            }
        }
        return result;
    }
};

}  // namespace

const Pin &Cell::pin(const std::string &name) const {
    for (const Pin &candidate : pins)
        if (candidate.name == name) return candidate;
    throw LibertyError("cell " + this->name + " has no pin " + name);
}

const Cell &Library::cell(const std::string &name) const {
    for (const Cell &candidate : cells)
        if (candidate.name == name) return candidate;
    throw LibertyError("library " + this->name + " has no cell " + name);
}

std::string write_liberty(const Library &library) { return Writer(library).text(); }

Library read_liberty(const std::string &text, const std::string &source) {
    Lexer lexer(text, source);
    std::vector<Token> tokens = lexer.tokens();
    std::vector<Statement> statements = Parser(std::move(tokens), source).file();
    return Builder(source).library(statements, lexer.first_comment);
}

}  // namespace tarsize::charlib
