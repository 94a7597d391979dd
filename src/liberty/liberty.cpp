#include "liberty/liberty.hpp"

#include <zlib.h>

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace crossrun::liberty {

// group access

const Attribute* Group::find(const std::string& name) const {
  for (const auto& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

std::string Group::get(const std::string& name) const {
  const Attribute* attribute = find(name);
  if (!attribute || attribute->values.empty())
    throw std::runtime_error(type + " (" + (names.empty() ? "" : names[0]) + ") has no attribute " + name);
  return attribute->values[0].text;
}

std::string Group::get_or(const std::string& name, const std::string& fallback) const {
  const Attribute* attribute = find(name);
  if (!attribute || attribute->values.empty()) return fallback;
  return attribute->values[0].text;
}

double Group::number(const std::string& name) const {
  std::string text = get(name);
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno == ERANGE)
    throw std::runtime_error(type + " (" + (names.empty() ? "" : names[0]) + "): attribute " + name +
                             " is not a number: '" + text + "'");
  return value;
}

void Group::set(const std::string& name, const std::string& value, bool quoted) {
  for (auto& attribute : attributes) {
    if (attribute.name == name && !attribute.complex) {
      attribute.values = {Value{value, quoted}};
      return;
    }
  }
  attributes.push_back(Attribute{name, {Value{value, quoted}}, false, 0});
}

void Group::add_complex(const std::string& name, std::vector<Value> values) {
  attributes.push_back(Attribute{name, std::move(values), true, 0});
}

std::vector<const Group*> Group::children(const std::string& child_type) const {
  std::vector<const Group*> found;
  for (const auto& group : groups)
    if (group.type == child_type) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& child_type, const std::string& name) const {
  for (const auto& group : groups) {
    if (group.type != child_type) continue;
    if (name.empty() || (!group.names.empty() && group.names[0] == name)) return &group;
  }
  return nullptr;
}

Group& Group::add(const std::string& child_type, std::vector<std::string> child_names) {
  Group group;
  group.type = child_type;
  group.names = std::move(child_names);
  groups.push_back(std::move(group));
  return groups.back();
}

ParseError::ParseError(const std::string& source, int line_number, const std::string& message)
    : std::runtime_error(source + ":" + std::to_string(line_number) + ": " + message), line(line_number) {}

bool same_structure(const Group& a, const Group& b) {
  if (a.type != b.type || a.names != b.names) return false;
  if (a.attributes.size() != b.attributes.size() || a.groups.size() != b.groups.size()) return false;
  for (std::size_t i = 0; i < a.attributes.size(); ++i) {
    const Attribute& x = a.attributes[i];
    const Attribute& y = b.attributes[i];
    if (x.name != y.name || x.complex != y.complex || x.values.size() != y.values.size()) return false;
    for (std::size_t k = 0; k < x.values.size(); ++k)
      if (x.values[k].text != y.values[k].text || x.values[k].quoted != y.values[k].quoted) return false;
  }
  for (std::size_t i = 0; i < a.groups.size(); ++i)
    if (!same_structure(a.groups[i], b.groups[i])) return false;
  return true;
}

// tokenizer

namespace {

enum class Kind { Word, String, Punct, End };

struct Token {
  Kind kind = Kind::End;
  std::string text;
  int line = 0;
};

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Token next() {
    skip_blank();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    char c = text_[pos_];
    if (is_punct(c)) {
      token.kind = Kind::Punct;
      token.text = std::string(1, c);
      ++pos_;
    } else if (c == '"') {
      token.kind = Kind::String;
      token.text = read_string();
    } else if (c == '\\') {
      throw ParseError(source_, line_, "stray backslash");
    } else {
      token.kind = Kind::Word;
      std::size_t start = pos_;
      while (pos_ < text_.size()) {
        char d = text_[pos_];
        if (std::isspace(static_cast<unsigned char>(d)) || is_punct(d) || d == '"' || d == '\\') break;
        if (d == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
        ++pos_;
      }
      token.text = text_.substr(start, pos_ - start);
    }
    return token;
  }

  const std::string& source() const { return source_; }

 private:
  // Backslash-newline is a continuation both outside and inside strings and is dropped.
  bool continuation() {
    if (text_[pos_] != '\\') return false;
    std::size_t after = pos_ + 1;
    while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r')) ++after;
    if (after < text_.size() && text_[after] != '\n') return false;
    pos_ = after < text_.size() ? after + 1 : after;
    ++line_;
    return true;
  }

  void skip_blank() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\') {
        if (!continuation()) return;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start_line = line_;
        std::size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) throw ParseError(source_, start_line, "unterminated comment");
        for (std::size_t i = pos_; i < close; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = close + 2;
      } else {
        return;
      }
    }
  }

  std::string read_string() {
    int start_line = line_;
    ++pos_;
    std::string out;
    while (true) {
      if (pos_ >= text_.size()) throw ParseError(source_, start_line, "unterminated string");
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return out;
      }
      if (c == '\\') {
        if (continuation()) continue;
        out += c;
        if (pos_ + 1 < text_.size()) out += text_[pos_ + 1];
        pos_ += 2;
        continue;
      }
      if (c == '\n') ++line_;
      out += c;
      ++pos_;
    }
  }

  const std::string& text_;
  std::string source_;
  std::size_t pos_ = 0;
  int line_ = 1;
};

// parser

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source) { advance(); }

  Group library() {
    if (token_.kind == Kind::End) throw error("empty file");
    if (token_.kind != Kind::Word || token_.text != "library")
      throw error("no library group (found '" + token_.text + "')");
    std::string type = token_.text;
    int line = token_.line;
    advance();
    expect("(");
    std::vector<Value> names = value_list();
    if (!is_punct("{")) throw error("expected '{' after library (...)");
    Group group = body(type, names, line);
    if (token_.kind != Kind::End) throw error("unexpected '" + token_.text + "' after the library group");
    return group;
  }

 private:
  void advance() { token_ = lexer_.next(); }

  ParseError error(const std::string& message) const { return ParseError(lexer_.source(), token_.line, message); }

  bool is_punct(const char* p) const { return token_.kind == Kind::Punct && token_.text == p; }

  void expect(const char* p) {
    if (!is_punct(p)) {
      std::string found = token_.kind == Kind::End ? "end of file" : "'" + token_.text + "'";
      throw error(std::string("expected '") + p + "', found " + found);
    }
    advance();
  }

  void end_of_attribute(const std::string& name, int line) {
    if (!is_punct(";")) throw ParseError(lexer_.source(), line, "missing ';' after " + name);
    advance();
  }

  // after '(' up to and including ')'
  std::vector<Value> value_list() {
    std::vector<Value> values;
    if (is_punct(")")) {
      advance();
      return values;
    }
    while (true) {
      if (token_.kind == Kind::Word || token_.kind == Kind::String) {
        values.push_back(Value{token_.text, token_.kind == Kind::String});
        advance();
      } else {
        throw error(token_.kind == Kind::End ? "unterminated list" : "unexpected '" + token_.text + "' in list");
      }
      if (is_punct(")")) {
        advance();
        return values;
      }
      expect(",");
    }
  }

  // from '{' through the matching '}'
  Group body(const std::string& type, const std::vector<Value>& names, int line) {
    Group group;
    group.type = type;
    group.line = line;
    for (const auto& name : names) group.names.push_back(name.text);
    advance();

    while (!is_punct("}")) {
      if (token_.kind == Kind::End) throw ParseError(lexer_.source(), line, "unterminated group " + type);
      if (token_.kind != Kind::Word) throw error("unexpected '" + token_.text + "'");
      std::string name = token_.text;
      int item_line = token_.line;
      advance();

      if (is_punct(":")) {
        advance();
        if (token_.kind != Kind::Word && token_.kind != Kind::String)
          throw error("missing value for " + name);
        Attribute attribute{name, {Value{token_.text, token_.kind == Kind::String}}, false, item_line};
        int value_line = token_.line;
        advance();
        // The kit leaves the ';' off some area lines, which OpenSTA accepts at the end of a line.
        if (token_.kind == Kind::End || token_.line == value_line) end_of_attribute(name, item_line);
        else if (is_punct(";")) advance();
        group.attributes.push_back(std::move(attribute));
      } else if (is_punct("(")) {
        advance();
        std::vector<Value> values = value_list();
        if (is_punct("{")) {
          group.groups.push_back(body(name, values, item_line));
        } else {
          end_of_attribute(name, item_line);
          group.attributes.push_back(Attribute{name, std::move(values), true, item_line});
        }
      } else {
        throw error("expected ':' or '(' after " + name);
      }
    }
    advance();
    return group;
  }

  Lexer lexer_;
  Token token_;
};

// writer

bool bare_safe(const std::string& text) {
  if (text.empty()) return false;
  for (char c : text)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '.' && c != '-') return false;
  return true;
}

std::string render(const Value& value) { return value.quoted ? "\"" + value.text + "\"" : value.text; }

void write_attribute(std::ostringstream& out, const Attribute& attribute, const std::string& indent) {
  if (!attribute.complex) {
    out << indent << attribute.name << " : " << render(attribute.values.at(0)) << ";\n";
    return;
  }
  if (attribute.name == "values") {
    out << indent << "values ( \\\n";
    for (std::size_t i = 0; i < attribute.values.size(); ++i)
      out << indent << "  " << render(attribute.values[i]) << (i + 1 < attribute.values.size() ? ", \\\n" : " \\\n");
    out << indent << ");\n";
    return;
  }
  out << indent << attribute.name << " (";
  for (std::size_t i = 0; i < attribute.values.size(); ++i)
    out << (i ? ", " : "") << render(attribute.values[i]);
  out << ");\n";
}

void write_group(std::ostringstream& out, const Group& group, int depth) {
  std::string indent(2 * depth, ' ');
  out << indent << group.type << " (";
  for (std::size_t i = 0; i < group.names.size(); ++i)
    out << (i ? ", " : "") << (bare_safe(group.names[i]) ? group.names[i] : "\"" + group.names[i] + "\"");
  out << ") {\n";

  // Attributes and groups sit in separate lists, so we merge them by source line to
  // write a kit file back in its own order (default_operating_conditions after its
  // group). Items built in memory carry line 0 and put attributes ahead of groups.
  std::string inner(2 * (depth + 1), ' ');
  std::size_t a = 0, g = 0;
  while (a < group.attributes.size() || g < group.groups.size()) {
    bool attribute_next = g >= group.groups.size();
    if (!attribute_next && a < group.attributes.size()) {
      int attribute_line = group.attributes[a].line;
      int group_line = group.groups[g].line;
      attribute_next = attribute_line == 0 || group_line == 0 || attribute_line <= group_line;
    }
    if (attribute_next)
      write_attribute(out, group.attributes[a++], inner);
    else
      write_group(out, group.groups[g++], depth + 1);
  }
  out << indent << "}\n";
}

std::string read_gzip(const std::string& path) {
  gzFile file = gzopen(path.c_str(), "rb");
  if (!file) throw std::runtime_error("cannot open " + path);
  std::string text;
  char buffer[1 << 16];
  int count;
  while ((count = gzread(file, buffer, sizeof buffer)) > 0) text.append(buffer, count);
  int status = 0;
  const char* message = gzerror(file, &status);
  std::string reason = message ? message : "";
  gzclose(file);
  if (count < 0 || (status != Z_OK && status != Z_STREAM_END))
    throw std::runtime_error("cannot decompress " + path + ": " + reason);
  return text;
}

}  // namespace

Group parse(const std::string& text, const std::string& source) {
  Parser parser(text, source);
  return parser.library();
}

Group parse_file(const std::string& path) {
  std::string text;
  if (path.size() > 3 && path.compare(path.size() - 3, 3, ".gz") == 0) {
    std::ifstream probe(path);
    if (!probe) throw std::runtime_error("cannot open " + path);
    text = read_gzip(path);
  } else {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    text = buffer.str();
  }
  return parse(text, path);
}

std::string write(const Group& group) {
  std::ostringstream out;
  write_group(out, group, 0);
  return out.str();
}

}  // namespace crossrun::liberty
