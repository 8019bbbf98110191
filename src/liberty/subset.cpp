#include "liberty/subset.hpp"

#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

#include <algorithm>
#include <map>
#include <set>

namespace fl::liberty {

namespace {

bool is_template(const Group& group)
{
  const std::string_view suffix = "_template";
  return group.type.size() >= suffix.size() &&
         group.type.compare(group.type.size() - suffix.size(), suffix.size(), suffix) == 0;
}

bool is_ecsm(const Group& group)
{
  return group.type.rfind("ecsm_", 0) == 0;
}

void drop_ecsm(Group& group)
{
  auto& children = group.children;
  children.erase(std::remove_if(children.begin(), children.end(),
                                [](const auto& child) {
                                  const auto* inner = std::get_if<Group>(&child);
                                  return inner && is_ecsm(*inner);
                                }),
                 children.end());
  for (auto& child : children)
    if (auto* inner = std::get_if<Group>(&child))
      drop_ecsm(*inner);
}

// A table names its template in its group name. Every group name counts, so no kind of table
// can lose its template.
void collect_names(const Group& group, std::set<std::string>& names)
{
  names.insert(group.names.begin(), group.names.end());
  for (const auto& child : group.children)
    if (const auto* inner = std::get_if<Group>(&child))
      collect_names(*inner, names);
}

std::string joined(const std::vector<std::string>& names)
{
  std::string text;
  for (const auto& name : names)
    text += (text.empty() ? "" : ", ") + name;
  return text;
}

}  // namespace

Group subset(const Group& library, const std::vector<std::string>& cells, bool nldm)
{
  if (library.type != "library")
    throw Error(library.file, library.line, "expected a library group, found " + library.label());

  // cells of the library
  std::map<std::string, const Group*> by_name;
  std::vector<std::string> present;
  for (const Group* cell : library.groups("cell")) {
    if (cell->names.size() != 1)
      throw Error(cell->file, cell->line, "a cell group takes one name, found " + cell->label());
    auto [earlier, added] = by_name.emplace(cell->names.front(), cell);
    if (!added)
      throw Error(cell->file, cell->line,
                  cell->label() + " stands twice in " + library.label() + ", first at line " +
                      std::to_string(earlier->second->line));
    present.push_back(cell->names.front());
  }

  // requested cells
  if (cells.empty())
    throw Error(library.file, 0, "no cells named to keep from " + library.label());
  std::vector<const Group*> kept;
  std::set<std::string> requested;
  for (const auto& name : cells) {
    auto found = by_name.find(name);
    if (found == by_name.end())
      throw Error(library.file, 0,
                  "no cell '" + name + "' in " + library.label() + ", which holds " +
                      (present.empty() ? std::string("no cells") : "cells " + joined(present)));
    if (!requested.insert(name).second)
      throw Error(library.file, 0, "cell " + name + " is named twice");
    kept.push_back(found->second);
  }

  // header and kept cells
  Group result;
  result.type = library.type;
  result.names = library.names;
  result.file = library.file;
  result.line = library.line;
  bool cells_placed = false;
  for (const auto& child : library.children) {
    const auto* group = std::get_if<Group>(&child);
    if (!group || group->type != "cell") {
      result.children.push_back(child);
      continue;
    }
    if (cells_placed)
      continue;
    cells_placed = true;
    for (const Group* cell : kept) {
      result.children.emplace_back(*cell);
      if (nldm)
        drop_ecsm(std::get<Group>(result.children.back()));
    }
  }

  // templates the kept groups name
  std::set<std::string> named;
  for (const auto& child : result.children)
    if (const auto* group = std::get_if<Group>(&child); group && !is_template(*group))
      collect_names(*group, named);
  result.children.erase(std::remove_if(result.children.begin(), result.children.end(),
                                       [&](const auto& child) {
                                         const auto* group = std::get_if<Group>(&child);
                                         return group && is_template(*group) &&
                                                (group->names.empty() || !named.count(group->names.front()));
                                       }),
                        result.children.end());
  return result;
}

void subset_file(const std::filesystem::path& lib, const std::vector<std::string>& cells, bool nldm,
                 const std::filesystem::path& out)
{
  std::string comment;
  Group library = parse_file(lib, comment);
  Group kept = subset(library, cells, nldm);

  std::string line = "subset: cells " + joined(cells) + (nldm ? " with ECSM groups dropped" : " with ECSM groups kept");
  comment = comment.empty() ? line : comment + "\n" + line;
  write_file_atomic(kept, out, comment);
}

}  // namespace fl::liberty
