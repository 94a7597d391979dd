#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace crossrun::liberty {

struct Value {
  std::string text;
  bool quoted = false;
};

// name : value ;  or  name (v1, v2, ...) ;
struct Attribute {
  std::string name;
  std::vector<Value> values;
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute* find(const std::string& name) const;
  std::string get(const std::string& name) const;
  std::string get_or(const std::string& name, const std::string& fallback) const;
  double number(const std::string& name) const;
  void set(const std::string& name, const std::string& value, bool quoted = false);
  void add_complex(const std::string& name, std::vector<Value> values);
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name = "") const;
  Group& add(const std::string& type, std::vector<std::string> names = {});
};

class ParseError : public std::runtime_error {
 public:
  ParseError(const std::string& source, int line, const std::string& message);
  int line;
};

Group parse(const std::string& text, const std::string& source = "<string>");
Group parse_file(const std::string& path);
std::string write(const Group& group);

// equal apart from line numbers
bool same_structure(const Group& a, const Group& b);

}  // namespace crossrun::liberty
